Frequency spread of the ring
============================

At a fixed band and VCTRL the ring runs at a frequency set by its tail current, the capacitance on
its six stage outputs and its swing. The replica amplifier holds the low level at 0.45 of VREG, and
the regulator makes VREG = 1.49 VREF, so the swing is a fixed share of VREF. Most of the tail is the
floor current that vco_gm adds below the transconductor (about 85% in the middle of the window), so
the floor decides how far the frequency spreads over the corners.

In the first loop the floor was a mirror of the bias block's IREF0. A beta multiplier's current
goes as 1/(mu R^2), and the bank's capacitors move with the resistors (cvar = rvar = 1.2 at ss and
0.8 at ff), so a slow corner got a small current into a large capacitance and a fast corner the
reverse. The floor is now referenced to a capacitor instead. A 108 fF capacitor (CSC) is switched
between node X and ground at the reference rate, and a two-stage servo holds X at VREF. The current
that feeds X, Csc fREF VREF, is mirrored into the floor through the 100 kHz filter. The ring's
frequency then goes as (Csc / Cbank) fREF VREF / VREG, in which R and VREF cancel and C cancels for
the share of the load that is bank capacitance. What is left comes from the devices' own
capacitance and the wire loads, which do not follow cvar, and from the cell's delay departing from
C V / I over temperature.

The figures below come from band_curves in benches/vco.py with the bias block, the regulator and
refbuf in the deck. Rows marked "budget run" ran bands 0 and 31 at VCTRL = 0.20, 0.35 and 0.50 V
at the stated overrides of the tt corner (25 C, 0.70 V, nominal R and C unless named). Rows marked
"signoff tt" are from ``signoff sim signoff/pll.toml vco --corner tt``. The previous vco_gm was run
in the same deck, wrapped in the new port list, to show what the change bought.

Frequency at a fixed band and VCTRL
-----------------------------------

Each entry is the change of the frequency at VCTRL = 0.35 V from its value at tt, 25 C, wire loads
as drawn (band 0 at 7.691 GHz and band 31 at 2.554 GHz with the new floor, 7.541 and 2.501 GHz with
the floor mirrored from IREF0).

.. list-table::
   :header-rows: 1

   * - Factor
     - Run
     - New floor, band 0
     - New floor, band 31
     - IREF floor, band 0
     - IREF floor, band 31
   * - R and C at 1.2
     - budget run, rvar = cvar = 1.2
     - -4.8%
     - -7.0%
     - -26.8%
     - -30.2%
   * - R and C at 0.8
     - budget run, rvar = cvar = 0.8
     - +6.9%
     - +11.5%
     - +38.3%
     - +47.4%
   * - ss devices
     - budget run, ss models at 25 C, 0.70 V, nominal R and C
     - -3.2%
     - -3.2%
     - -6.0%
     - -6.5%
   * - ff devices
     - budget run, ff models at 25 C, 0.70 V, nominal R and C
     - +1.4%
     - +1.6%
     - 0.0%
     - +0.1%
   * - supply 0.665 V
     - budget run, vdd = 0.665
     - -1.0%
     - -1.0%
     -
     -
   * - supply 0.735 V
     - budget run, vdd = 0.735
     - +0.9%
     - +1.0%
     -
     -
   * - -40 C
     - signoff tt, -40 C
     - +1.8%
     - +0.4%
     - -12.8%
     - -15.0%
   * - 125 C
     - signoff tt, 125 C
     - +5.5%
     - +8.5%
     - +14.8%
     - +19.1%
   * - wire loads doubled
     - signoff tt, -40 C, wring = 2 against wring = 1
     - -2.5%
     - -0.2%
     - -2.4%
     - -0.2%

The IREF floor's columns at -40 and 125 C come from a signoff run at tt made with the previous
vco_gm on the real bias. The bias current itself has no row of its own because the new floor does
not use it. IREF0 now only biases the servo's first stage, whose current does not reach the ring.
With the IREF floor it entered through the R, C and temperature rows (6.8 uA at ss, -40 C and
15.3 uA at ff, 125 C).

R and C were the largest term and now leave about 12% from end to end (band 0) where they left
89%. The residue is larger for band 31 because its transistor capacitance is a smaller share of
the load there. Temperature is now the largest term (3.6% on band 0, 8.1% on band 31 from -40 to
125 C). The drift work will have to take it on, since the lock point's travel below does not
close with it.

Kvco/f
------

The slope still comes from the transconductor's source resistor RGM, so it goes as 1/RGM while the
floor goes as C. Kvco/f therefore moves as 1/(R C) in principle. Measured at the preset between
0.20 and 0.50 V it moves by less than that, because the transconductor's own gm and the cell's
delay also enter.

.. list-table::
   :header-rows: 1

   * - Run
     - Band 0 (1/V)
     - Band 31 (1/V)
   * - budget run, tt, 25 C
     - 0.472
     - 0.519
   * - budget run, rvar = cvar = 1.2
     - 0.358
     - 0.409
   * - budget run, rvar = cvar = 0.8
     - 0.616
     - 0.657
   * - budget run, ss models, nominal R and C
     - 0.446
     - 0.499
   * - budget run, ff models, nominal R and C
     - 0.495
     - 0.535

So R and C alone give 0.76 and 1.30 times the typical slope against the 0.69 and 1.56 of a pure
1/(R C). Temperature lowers the slope further at 125 C, so Kvco/f at the band kept for N = 23 runs
from 0.29 per volt (ss, 125 C) to 0.77 per volt (ff, -40 C), as the table of results below shows.

We tried to make the degeneration follow the switched capacitor as well. A triode stack in place
of RGM, with its gate servoed so that a replica stack carries a quarter of the floor reference at
0.27 VREG, held Kvco/f near 0.43 to 0.52 per volt at ss, -40 C. At ff, 125 C it compressed the
curve above 0.35 V (Kvco/f 0.14 per volt) and carried the servo's 250 MHz ripple into the tail
current, so it was set aside and RGM stays.

Detector gain
-------------

The loop gain is the detector's gain, times the converter's transconductance, times R1 and
Kvco/f. Both the detector's ramp current and the converter's tail come from the bias block today,
so the ramp moves as the bias current over the sampling capacitor, and the converter's
transconductance moves with the bias current and with temperature. Over the corners the product
(the detector's equivalent current) spreads six to one, which is most of the loop gain's spread.

We ran the pd bench once more with the detector's and the converter's reference pins fed by bench
sources of cvar times 10 uA, standing in for a current referenced to a capacitor, as vco_gm's floor
is. That run used bench sources, so it is an exploration and no row's figure. The other columns
are the pd bench's own figures from the clean-clone CI run of the previous revision.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain on the bias (mV/ps)
     - Gain, capacitance reference (mV/ps)
     - I_eq on the bias (mA)
     - I_eq, capacitance reference (mA)
     - t_lin on the bias (ps)
     - t_lin, capacitance reference (ps)
   * - tt
     - 1.51
     - 1.54
     - 0.71
     - 0.73
     - 92
     - 90
   * - ss
     - 1.02
     - 1.26
     - 0.25
     - 0.34
     - 194
     - 145
   * - ff
     - 2.09
     - 1.65
     - 1.56
     - 1.05
     - 52
     - 60

A capacitance-referenced current narrows the detector's gain from 0.67 to 1.38 times its typical
value down to 0.82 to 1.07, and the equivalent current from six to one down to three to one. The
converter's transconductance per unit of tail current is then the larger term left: at ss it is
about half its typical value. Taking the detector's reference from vco_gm's switched capacitor, and
a converter whose transconductance holds at 0.665 V and 125 C, is the next step for the loop gain.

Band step
---------

The band_step row asks that adjacent bands at VCTRL = 0.50 V differ by at most a quarter of the
faster band's width. That is about 2.0% of the frequency at ss, 125 C, 2.7% at tt, 125 C and 3.0%
at ff, 125 C. At a fixed band and VCTRL the ring at ff, 125 C runs 1.47 to 1.58 times as fast as at
ss, 125 C with doubled loads, which is more than the 1.5 of 4.0 to 6.0 GHz. The bands that serve at
ss are therefore not those that serve at ff. With 2% of margin at both ends, ss needs about 23
steps of 2.0% and ff about 13 steps of 3.0%. That is 36 steps against the 31 of five bits, so no
bank holds 25% at ss, 125 C with today's Kvco/f, and the best even spread is about 29%. The binary
bank gives 25 to 66%, and a segmented bank that reached 28 to 47% at ss failed its operating point
at tt, -40 C (Design failures, Oscillator). A higher Kvco/f at ss, 125 C or a sixth band bit would
close the row.

Lock point's travel
-------------------

The search counts at the preset (0.35 V), so the loop locks where the chosen band's curve crosses
the target, and that point must stay inside the 0.20 to 0.50 V window with margin. The terms below
are in VCTRL, using Kvco/f = 0.5 per volt.

.. list-table::
   :header-rows: 1

   * - Term
     - Size
     - VCTRL
   * - half a band step
     - half of the largest step, 66% of a band's width at ss, 125 C, wring = 2
     - 0.098 V
   * - one count
     - 1 in 92 at N = 23
     - 0.022 V
   * - VPRE's offset
     - 0.36 to 0.376 V against the 0.35 V the search assumes (review of the first transistor loop)
     - 0.026 V
   * - drift, -40 to 125 C
     - 3.6% on band 0, 8.1% on band 31 (signoff tt)
     - 0.07 to 0.16 V
   * - sum
     -
     - 0.22 to 0.31 V

Half the window is 0.15 V, so the travel does not close. Without the drift the other three terms
take 0.15 V, the whole of it. Both the band step (the band_step row, 25% of a band's width) and the
drift (2% for this budget) remain open. Before the change the drift alone was 32 to 40% over the
same span.

The drift bench (``benches/drift.py``) measures the drift at every corner from both temperatures in
one run, at bands 0, 16 and 31 and VCTRL = 0.35 V with the ring fed by bias, regulator and vco_gm.
In the clean-clone CI run of 81f6330 it gave 8.1% at tt, 5.0% at ss (the ring is slower when hot there) and 17.9% at
ff, worst over the three bands (schematic). Since 2% is out of reach, the logic tracks the band while
locked instead (Control logic, Band tracking), and the drift row is printed only.

Results at the corners
----------------------

These are the vco bench's figures from ``signoff sim signoff/pll.toml vco --corner tt,ss,ff`` on
the schematic, with the bias block feeding vco_gm and the regulator. Frequencies are in GHz, the
band step and overlap in percent of a band's width, and the divider's headroom in percent over
band 0 at VCTRL = VDD.

.. list-table::
   :header-rows: 1

   * - Corner
     - wring
     - Band 0 at 0.35 V
     - Band 31 at 0.35 V
     - Lowest
     - Highest
     - Overlap
     - Largest step
     - Kvco/f (1/V)
     - Divider headroom
     - Duty error
   * - tt, -40 C
     - 1
     - 7.83
     - 2.57
     - 2.35
     - 8.48
     - 72
     - 33
     - 0.62
     - 132
     - 1.4
   * - tt, -40 C
     - 2
     - 7.63
     - 2.56
     - 2.35
     - 8.26
     - 69
     - 36
     - 0.61
     - 138
     - 1.5
   * - tt, 125 C
     - 1
     - 8.11
     - 2.77
     - 2.61
     - 8.54
     - 57
     - 45
     - 0.40
     - 131
     - 1.1
   * - tt, 125 C
     - 2
     - 7.91
     - 2.77
     - 2.60
     - 8.32
     - 52
     - 50
     - 0.40
     - 136
     - 1.1
   * - ss, -40 C
     - 1
     - 7.09
     - 2.29
     - 2.14
     - 7.55
     - 63
     - 40
     - 0.50
     - 163
     - 2.4
   * - ss, -40 C
     - 2
     - 6.93
     - 2.29
     - 2.13
     - 7.38
     - 61
     - 43
     - 0.50
     - 168
     - 2.3
   * - ss, 125 C
     - 1
     - 6.73
     - 2.22
     - 2.17
     - 6.99
     - 40
     - 61
     - 0.30
     - 184
     - 0.8
   * - ss, 125 C
     - 2
     - 6.58
     - 2.22
     - 2.16
     - 6.83
     - 36
     - 66
     - 0.29
     - 190
     - 0.8
   * - ff, -40 C
     - 1
     - 8.49
     - 2.90
     - 2.59
     - 9.42
     - 79
     - 25
     - 0.77
     - 110
     - 1.1
   * - ff, -40 C
     - 2
     - 8.25
     - 2.90
     - 2.59
     - 9.15
     - 77
     - 29
     - 0.76
     - 115
     - 1.1
   * - ff, 125 C
     - 1
     - 9.47
     - 3.42
     - 3.20
     - 10.06
     - 70
     - 33
     - 0.44
     - 93
     - 1.2
   * - ff, 125 C
     - 2
     - 9.22
     - 3.42
     - 3.20
     - 9.79
     - 64
     - 38
     - 0.44
     - 99
     - 1.2

Every row of the range holds at every corner, both temperature ends and both wire loads. Band 0
at the preset keeps at least 9.7% over 6.0 GHz (ss, 125 C, wring = 2) and band 31 at least 14%
under 4.0 GHz (ff, 125 C). The band step misses its 25% everywhere but at ff, -40 C with the
drawn loads (25 to 66%).

Start-up and the operating point
--------------------------------

A DC operating point can't find the floor, because the switched capacitor carries no DC current.
Every deck that holds vco_gm therefore starts from a warm-up run. VDD and the enables ramp up
together from zero with REF running, for 400 ns, and the last two reference cycles give X, G and NF.
These go in as .ic on the same nodes of the vco_gm instance (floor_start in benches/vco.py). The
operating point then solves everything else. The 100 kHz filter holds NF for the few nanoseconds
of a band run. From power-up the servo holds X by about 150 ns at tt and 200 ns at ss, -40 C.
There NF is within 0.3 mV of its final value at 200 ns, but not yet at 100 ns, because the
regulator is still rising then and the fast start follows VREG. The cold-start run of the vco
bench (``--startup``, mismatch seed 1, band 16, with the ring running) puts the tail within 2% of
its final value 113 ns after power-up at tt and 173 ns at ss, -40 C, against the 100 ns we aimed
for. The ring reaches full swing at 31 and 60 ns.

Note that the servo's input and its Miller node carry the sampling ripple (about 15 mV on X). It
reaches the ring only through the filter. The vco bench prints NF's 250 MHz component from the
warm-up run as floor_ripple_uv, and as floor_spur_dbc the spur it would give if the whole floor
followed NF at the steepest weak-inversion slope. Over the corners above the ripple is 0.26 to
4.7 uV and the spur -81 to -56 dBc, far under the specification's -32 dBc. The ripple is near the
simulator's resolution, so take these as upper estimates. The project's floor_spur row holds the
estimate under -45 dBc.

Load on VREG
------------

The ring's current from VREG rises with its tail, 0.57 mA/V of VCTRL at tt, 125 C. A dummy tail in
vco_gm takes a quarter of the floor reference less a quarter of the transconductor's current and
repeats it into VREG at the ring's own gain, so the sum stays nearly constant.

.. list-table::
   :header-rows: 1

   * - Run
     - 0.20 V
     - 0.35 V
     - 0.50 V
     - Slope
   * - without the dummy, tt, 125 C
     - 1427 uA
     - 1515 uA
     - 1598 uA
     - 0.57 mA/V
   * - with the dummy, tt, 125 C
     - 1761 uA
     - 1769 uA
     - 1776 uA
     - 0.05 mA/V

These are vco_gm and ring together at band 8, averaged over each settled VCTRL segment. The dummy
costs up to about 0.34 mA from VREG at the bottom of the window. The vco bench prints the same
figures at band_n23 as vreg_load_*, and at the corners (wring = 1) they are as follows.

.. list-table::
   :header-rows: 1

   * - Corner
     - 0.20 V
     - 0.35 V
     - 0.50 V
     - Slope
   * - tt, -40 C
     - 1755 uA
     - 1770 uA
     - 1786 uA
     - 0.10 mA/V
   * - tt, 125 C
     - 1755 uA
     - 1763 uA
     - 1770 uA
     - 0.05 mA/V
   * - ss, -40 C
     - 1807 uA
     - 1811 uA
     - 1816 uA
     - 0.03 mA/V
   * - ss, 125 C
     - 1683 uA
     - 1676 uA
     - 1667 uA
     - -0.05 mA/V
   * - ff, -40 C
     - 1634 uA
     - 1662 uA
     - 1695 uA
     - 0.20 mA/V
   * - ff, 125 C
     - 1684 uA
     - 1713 uA
     - 1752 uA
     - 0.23 mA/V

The residue is largest at ff (0.23 mA/V), where the transconductor's current grows against the
floor's and the ring's current per unit of tail differs from tt. The project's vreg_load_flat row
holds the spread over the window under 100 uA, which the 171 uA of tt, 125 C without the dummy
would miss.
