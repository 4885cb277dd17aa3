* VREG capacitance case, 100.057 pF at cvar = 1, cw = 0.5 fF and wring = 2
.subckt cell_leaf SUP VSS OUT
C1 SUP VSS {cvar*3f}
C2 OUT VSS {cvar*40f}
.ends

.subckt block VREG VSS A B
Cmain VREG VSS {cvar*100p}
Cwire VREG VSS {cw*wring}
Cother A VSS {cvar*1n}
Cbridge A VREG 10f
X1 VREG VSS A cell_leaf
X2 VREG VSS B cell_leaf
X3 A VSS VREG cell_leaf
.ends
