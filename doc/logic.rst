Control logic
=============

``pll_ctrl`` (``logic/pll_ctrl.sv``) brings the PLL up, picks the ring's band, watches for lock and
holds four registers. It runs on REF (250 MHz). CNTCLK (the ring divided by 4, taken ahead of the
prescaler) and DIV each clock a small counter of their own, and the frequency detector's UP and DN
pulses each set a catcher flip-flop. Every other flip-flop is on REF. The file holds one top module
and five small helpers with a ``pll_ctrl_`` prefix, so that Icarus, Yosys (``read_slang``) and the
d_cosim model all read it as it is.

Ports
-----

==========================  =====  ========================================================
Port                        Dir    Meaning
==========================  =====  ========================================================
``ref_clk``                 in     REF, 250 MHz
``rst_n``                   in     asynchronous reset, active low
``cntclk``                  in     CNTCLK, up to about 2.2 GHz
``div``                     in     DIV from the swallow counter
``fd_up``, ``fd_dn``        in     frequency-detector pulses, any width
``reg_write``               in     register write strobe, sampled on REF's rising edge
``reg_addr<1:0>``           in     0 CTRL, 1 NDIV, 2 BAND_SET, 3 STATUS
``reg_wdata<7:0>``          in     write data
``vctrl_hi``, ``vctrl_lo``  in     VCTRL above about 0.45 V, below about 0.25 V, from two
                                   comparators, asynchronous
``reg_rdata<8:0>``          out    read data of ``reg_addr``, combinational
``en_bias``, ``en_reg``     out    bias and regulator enables
``pre``                     out    precharge of VCTRL to VPRE
``en_pd``, ``en_fd``        out    sampling detector and frequency detector enables,
                                   changed on REF's falling edge
``cnten``                   out    CNTCLK enable of the prescaler
``band<4:0>``               out    band code, 0 is the fastest
``swallow<3:0>``            out    S = N - 16
``lock``, ``los``           out    lock and loss of lock
``cal_done``, ``cal_fail``  out    band search finished, calibration failed
==========================  =====  ========================================================

Every output except ``reg_rdata`` comes straight from a flip-flop, so the analog enables never
glitch. The band width is the parameter ``BAND_BITS`` (5), which leaves room for coarse tail bits
ahead of the capacitor bits. ``reg_rdata`` is ``BAND_BITS + 4`` bits wide.

Sequence
--------

After reset the sequence starts by itself with N = 20. The states and their outputs are:

=============  ========  ======  =====  ======  =====  ======  ====================================
State          en_bias   en_reg  pre    cnten   en_pd  en_fd   Leaves when
=============  ========  ======  =====  ======  =====  ======  ====================================
bias           1         0       0      0       0      0       8 cycles (32 ns) have passed
precharge      1         1       1      1       0      0       50 cycles (200 ns) have passed
search         1         1       1      1       0      0       the last band bit and the pair count
acquire        1         1       0      1       1      1       a good lock window, or a timeout
locked         1         1       0      0       1      0 (1)   a lock window counts wrong
relock         1         1       0      1       1      1       a good window, or a second wrong one
fail           1         1       0      0       1      1       a restart
=============  ========  ======  =====  ======  =====  ======  ====================================

In the locked state ``en_fd`` is 1 only during a band step's hold (see Band tracking) or while
CTRL fd_force is set.

A restart (CTRL start, a legal NDIV write, two wrong lock windows in a row, or the retry after a
timeout) returns to the precharge state. Bias and regulator stay on, and ``cal_done``,
``cal_fail`` and ``los`` are cleared.

The state changes on REF's rising edge, and so does every output except ``en_pd`` and ``en_fd``.
These two are registered on the falling edge that follows, half a cycle later, so the first edge
either detector sees after an enable changes is REF's rising edge. An enable raised on the rising
edge would arrive just after it. The three-state frequency detector would then see DIV first,
pair it with the next REF edge and pump the wrong way every cycle until the phase slipped. The
rule holds at release, at relock, when a band step's hold turns the frequency detector back on,
and when fd_force is written. Note that ``en_fd`` therefore falls half a cycle before LOCK
rises, and ``en_pd`` falls half a cycle before PRE rises at a restart.

Band search
~~~~~~~~~~~

The target is 4N counts of CNTCLK in 16 reference cycles (64 at N = 16, 96 at N = 24). The search
tries the bits most significant first. Each step sets the trial bit, waits 2 cycles for the ring to
settle, counts, and keeps the bit if the count is above 4N, since more capacitance is slower. The
result c is then the slowest band still counting above the target. We also count band c + 1
(never past band 31) and keep whichever of the two counts nearer 4N. The count of one of the pair
is already known from the last search step, so only one more count is needed. A step takes about
24 cycles (96 ns), and the whole search about 570 ns.

For example, at N = 20 (target 80) with a ring whose band 9 counts 81 and band 10 counts 79, the
search ends on c = 9 and both are one count off. The tie keeps band 9. If band 10 had counted 80,
band 10 would be kept.

If the kept band's count is more than ``END_LIMIT_PCT`` (10%) off target, the target lies beyond
the end bands. CAL_FAIL is then set at once, and the loop is not given the chance to lock.

Lock and loss of lock
~~~~~~~~~~~~~~~~~~~~~

Once released, the logic counts DIV edges in windows of 64 reference cycles. A window is good when
it counts exactly 64, no frequency-detector pulse arrived during it, and the phase window held
throughout. The first good window asserts LOCK, which turns the frequency detector off (unless
CTRL fd_force is set) and stops CNTCLK. A loop that is already in lock at release gets LOCK
73.5 cycles (294 ns) after ``en_pd`` rises.

While the loop pulls in, a frequency-detector pulse ends the running window at once. The window
closes as soon as the pulse has passed its two-stage synchroniser, the counters finish their
handshake, and a new window starts on the next cycle. The cut window is never judged, so LOCK
asserts one clean window after the last pulse instead of at a whole number of windows after
release. A window cut within a cycle or two of its start can be too short for a slow DIV to
see, and its handshake then ends at the 32-cycle acknowledge timeout. With DIV at REF's rate,
LOCK rises 82 cycles (328 ns) after the REF edge that precedes the last pulse:

=====================================  ======
Step                                   Cycles
=====================================  ======
synchroniser, then the window closes   3
handshake of the cut window            6
start of the new window                1
clean window                           64
handshake                              6
state and LOCK registers               2
=====================================  ======

If a window in acquisition ends off target 250 cycles (1 us) or more after release, the
acquisition has timed out. A slow acquisition can still lock from a fresh start, so the first
timeout restarts the sequence from the precharge with a new band search (``RETRIES`` = 1). A
second timeout in a row sets CAL_FAIL, and LOCK never asserts. A good lock window and a register
restart give the retry back. For example, with DIV free-running at 19.7 ns (13 counts a window)
the third window ends 250 cycles after release and PRE rises again one cycle later. After the
precharge and the search the second acquisition ends in CAL_FAIL 330 cycles after its release,
about 3.1 us after the first release.

Once the timeout has passed, a pulse no longer ends the window. The window runs its 64 cycles so
that its count can be judged, because a loop whose frequency detector never stops firing would
otherwise never time out. A full window that counts 64 but saw a pulse is neither good nor off
target, and the next window decides.

In lock, a window that counts 63 or 65 or anything else sets LOS, drops LOCK and enables the
frequency detector again. A good window after that clears LOS and asserts LOCK again, while a
second wrong window in a row restarts the sequence. In relock a pulse ends the window as in
acquisition, for 250 cycles counted from the loss of lock, and a window ended by a pulse does not
count as wrong.

Windows open and close on REF's falling edge. In lock DIV rises together with REF, so every DIV
edge is half a period away from the window's ends, and a few ps of jitter can never move one
across.

A count alone would accept a loop that holds half a period of phase error while neither detector
acts, because DIV then counts right. The phase window catches this. REF and DIV are sampled on
CNTCLK, and each rising edge must find its partner in the same or the next CNTCLK cycle. At N = 16
CNTCLK has 4 cycles per REF period, so half a period of error is 2 cycles and is rejected at every
N.

Band tracking
~~~~~~~~~~~~~

The ring's frequency at a fixed band and VCTRL moves by 8% at tt and 18% at ff from -40 to 125 C,
so a band chosen at one temperature can leave the lock point outside the window at the other.
While locked, the logic follows this drift by stepping the band. Each comparator input is
synchronised to REF and must hold a new level for 16 cycles before the logic acts on it. When
``vctrl_hi`` is steady high, the logic steps to the next faster band (code minus one), and
``vctrl_lo`` steps to the next slower band in the same way. For example, at N = 20 and tt the loop
locks on band 9 at 0.34 V. A ring that becomes 8.1% faster pulls VCTRL down to 0.25 V, where the
logic steps to band 10.

A step does not switch the band at once. For 512 cycles the logic uses the new band in a share of
cycles that rises from 0 to 1, so the loop sees a ramp instead of a jump of several percent, which
would slip cycles. The step starts a hold of 768 cycles. During the hold the frequency detector is
on, no lock window starts, and a window that was running at the step is not judged. LOCK and LOS
are not touched, and the windows resume after the hold.

No step is taken past band 0 or band 31, with both comparators high, or while band_override is
set. After a step, each comparator must be seen low before it can step the band again. A
comparator stuck high therefore steps the band once and never again, and a loop that overshoots
past the other comparator does not step straight back.

The two comparators are not built yet. The model and the logic bench drive ``vctrl_hi`` and
``vctrl_lo`` from VCTRL behaviourally.

Registers
---------

=======  ========  ======  =======================================================================
Address  Name      Access  Bits
=======  ========  ======  =======================================================================
0        CTRL      rw      <0> start (write 1 to restart, reads 0), <1> fd_force, <2> band_override
1        NDIV      rw      <4:0> N, reset value 20
2        BAND_SET  rw      <4:0> band used while band_override is set
3        STATUS    r       <8> lock, <7> los, <6> cal_done, <5> cal_fail, <4:0> band
=======  ========  ======  =======================================================================

NDIV takes only 16 to 24 (the whole byte is compared). Any other value is refused, leaves N as it
was and does not restart, so a locked loop stays locked. A legal write always restarts, even with
the same N. While band_override is set, BAND follows BAND_SET at once, and the next sequence start
skips the search. Set the bit together with start to use it.

Clock domains
-------------

Each counter is reset asynchronously by ``rst_n`` and released by two flip-flops on its own clock.
CNTCLK is often not running during reset, so ``rst_n`` must fall as an edge after time zero in any
simulation, or those flip-flops stay unknown. REF raises a window flag, the counter synchronises it
and counts while it is high, and raises its acknowledge once the window has closed. REF takes the
count only after it saw the acknowledge low once the window opened and high after it closed, so a
counter whose clock stopped cannot hand over a stale count. If no acknowledge comes within 32 cycles, the
count reads 0, which ends in CAL_FAIL.

``vctrl_hi`` and ``vctrl_lo`` come from comparators with no clock and pass two flip-flops on
REF. The flow treats them as asynchronous inputs.

The flow must declare REF (4 ns), CNTCLK (0.45 ns), DIV, ``fd_up`` and ``fd_dn`` as clocks that are
asynchronous to each other. REF and DIV are also sampled as data on CNTCLK. The window flags and
the detector enables are registered on REF's falling edge from state set on the rising edge,
which makes half-cycle paths of 2 ns.

Verification
------------

``python3 benches/logic.py`` compiles the three testbenches with Icarus (``iverilog -g2012``),
runs them, and maps the design with ``yosys -p "read_slang logic/pll_ctrl.sv; synth -flatten -top
pll_ctrl"``, which also writes the netlist as JSON. It prints the figures below and exits non-zero
if a tool is missing, a run fails or the netlist cannot be read.

=====================  =====================================================  =======
Figure                 Meaning                                                Result
=====================  =====================================================  =======
``failures``           failed checks of ``logic/tb_pll_ctrl.sv`` and          0
                       ``logic/tb_pll_ctrl_boundaries.sv`` together
``reset_unknowns``     output bits seen x or z after the reset fell           0
``latches``            latch cells in the Yosys mapping                       0
``sync_stages_min``    fewest flip-flop stages on any listed crossing in      2
                       the netlist
=====================  =====================================================  =======

The results are from ``signoff sim signoff/pll.toml logic`` (RTL and the Yosys netlist, which no
corner bears on). The signoff rows are ``logic_pass`` (``logic.failures`` at most 0),
``logic_reset`` (``logic.reset_unknowns`` at most 0) and ``logic_sync``
(``logic.sync_stages_min`` at least 2).

The self-checking testbench closes the logic's loops around a behavioural model of the analog side.
The ring runs at 6.3 GHz / (1 + 0.028 b) at the preset, scaled per case, with a relative gain of
0.5 /V about 0.35 V and VCTRL clipped to 0.15 to 0.55 V. A band step is then about 20% of a band's
width over the 0.20 to 0.50 V window. DIV and CNTCLK are divided from the ring's edges with 10 ps of
delay and uniform jitter of 2 ps (8 ps in the jitter case). The detector is linear over 100 ps and
the frequency detector pulses beyond 0.8 ns. The precharge settles VCTRL with a time constant of
35 ns from 0 V at each reset. Seeds are fixed. A chosen band passes if it counts no
more than 2 counts further from 4N than the best band does, because each of the two counts it
compared can read up to one count off.

====================  ==========================================================================
Case                  Checked
====================  ==========================================================================
N = 16, 20, 24        nearest band, LOCK, VCTRL in its window, fd off after LOCK, swallow code
every search count    VCTRL within 5 mV of the preset when the count starts
band 0 too slow       by 2% and 8% locks on band 0, by 12% sets CAL_FAIL within 1.2 us of reset
                      and LOCK never asserts
band 31 too fast      by 12% does the same
0.9 step below c      band c + 1 is kept and the loop locks (at N = 24 and N = 20)
CNTCLK held low       through and after reset, and stopped between two counts, ends in CAL_FAIL
loss of lock          a 5% dip for 60 cycles gives LOS and LOCK again without restart
lost beyond range     the ring 15% slow restarts the sequence and locks on a faster band
NDIV at each step     written in precharge, each search step, the pair count, acquisition and
                      lock, it restarts and locks at the new N
NDIV refused          15, 25, 0 and 255 leave N, swallow and LOCK alone
registers             CTRL, BAND_SET and STATUS read back
band override         skips the search; band 13, far from the band of N = 23, times out, is
                      retried once and ends in CAL_FAIL with LOCK never asserted
jitter                8 ps around zero phase error for 20 us gives no LOS and no restart
half a period         0.5 and 0.45 of a period with the frequency exact and both detectors idle
                      holds LOCK off for 3 us (N = 20 and 16), and zero error locks
track high and low    a drift that takes VCTRL from its lock point toward 0.48 V (0.22 V) over
                      3000 cycles steps the band once toward the middle, with LOCK held, no LOS,
                      no restart and VCTRL in its window
track at band 0, 31   the same drift takes no step past the end band
stuck comparator      ``vctrl_hi`` stuck high steps the band once in 20 us, with LOCK held
====================  ==========================================================================

Boundary cases
~~~~~~~~~~~~~~

The loop testbench shows that the logic works, but its ring model rarely lands a count or a
cycle exactly on a limit. The directed testbench ``logic/tb_pll_ctrl_boundaries.sv`` does, so
that a limit moved by one count or one cycle fails. It drives CNTCLK and DIV as ideal clocks
instead of closing the loop. On band b, CNTCLK has exactly ``first - slope * b`` rising edges in
every 16 reference cycles, with each edge placed on a whole femtosecond so that no rounding adds
or loses one. DIV either rises 10 ps after every REF edge (a locked loop) or runs free at a set
period. The comparator inputs and ``fd_up`` are driven directly. All cases run at N = 20
(target 80), the only N at which 10% is a whole count.

The search cases check the whole sequence of band codes shown during the search, not only the
band kept. For example, with ``first = 96`` and ``slope = 1`` band 16 counts exactly 80, so its
bit is dropped and the next trial is band 8. A compare taken with equality would keep it and try
band 24 instead, and the search would still end on band 16.

=========================  ==========================================  ==================================
Case                       Stimulus                                    Checked
=========================  ==========================================  ==================================
too_fast_equal_first       96 - b: band 16 counts 80, band 15 counts   bands 16 8 12 14 15 16
                           81
too_fast_equal_last        95 - b: band 16 counts 79, band 15 counts   bands 16 8 12 14 15 14 15
                           80
tie_c_counted_first        99 - 2b: band 9 counts 81, band 10 counts   bands 16 8 12 10 9 10 9, band 9
                           79                                          kept
tie_c_counted_last         97 - 2b: band 8 counts 81, band 9 counts    bands 16 8 12 10 9 8, band 8 kept
                           79
end_band31_8_counts        119 - b: band 31 counts 88 (10% off)        no CAL_FAIL
end_band31_9_counts        120 - b: band 31 counts 89                  CAL_FAIL
end_band0_8_counts         72 - b: band 0 counts 72 (10% off)          no CAL_FAIL
end_band0_9_counts         71 - b: band 0 counts 71                    CAL_FAIL
release_timeout_250        DIV free at 19.7 ns, third window ends 250  retry (PRE rises) 251 cycles
                           cycles after release                        after CAL_DONE
retry_then_fail            the same, after the retry                   bands 16 8 12 10 9 10 9 again,
                                                                       then CAL_FAIL, no second retry
                                                                       and no LOCK
release_timeout_249        DIV free at 20.8 ns, third window ends at   retry only at the fourth, 334
                           249                                         cycles after CAL_DONE
retry_restored_by_restart  after a retry, CTRL start in the second     the next timeout retries again
                           acquisition
retry_restored_by_lock     after a retry, DIV locked until LOCK, then  the same
                           free again, whose two wrong windows
                           restart the sequence
release_timeout_pulsing    DIV free at 19.7 ns, ``fd_up`` pulsing      retry after a full window past
                           every cycle                                 the timeout (more than 314 cycles
                                                                       after CAL_DONE)
enables_on_falling_edge    DIV locked, then fd_force written in lock   EN_PD and EN_FD rise together on
                                                                       a falling REF edge, EN_FD falls
                                                                       on one at LOCK and rises on the
                                                                       first one after the write
window_pulse_30, _31       DIV locked, a pulse 30 (31) cycles after    LOCK 82 cycles after the pulse's
                           EN_PD rose                                  REF edge in both
window_pulse_twice         pulses 20 and 60 cycles after EN_PD rose    LOCK 82 cycles after the second
relock_pulse               in lock DIV skips three edges, then a       LOCK 82 cycles after the pulse,
                           pulse 30 cycles after LOS                   no restart
debounce_hi_15, _lo_15     in lock, ``vctrl_hi`` (``vctrl_lo``) high   no step, LOCK held
                           for 15 cycles
debounce_hi_16, _lo_16     the same for 16 cycles                      one step, on EN_FD 19 cycles
                                                                       after the rise, LOCK held
every case                 every change of EN_PD and EN_FD out of      on a falling REF edge
                           reset
=========================  ==========================================  ==================================

Three groups of cases hang on the measurement's own timing, so a change to the window handshake
will make them fail until their stimulus or figure is chosen again. The release cases need a
window that ends exactly 249 or 250 cycles after release, and the pulse cases count the
handshake's cycles in their 82. We found the two DIV periods by printing the release
timer at each window's end for periods from 4.1 to 30 ns. The debounce cases start each pair of
pulses 10 cycles after LOCK rises or a step's hold ends, so that no lock window ends in the
step's cycle, which would delay the step by one. DIV is stopped for 10 cycles before every case,
so a free-running DIV always starts on the same REF edge whatever ran before.

The step's timing also counts the comparator's synchroniser, since 19 cycles is two
synchroniser stages, 16 cycles of debounce, the state register and EN_FD's register on the
falling edge. In the same way the pulse cases count ``fd_sync``. A synchroniser that no case
times to the cycle can be cut to one stage without any simulation showing it, because RTL has no
metastability. The synchroniser check below finds it in the netlist instead.

Synchroniser check
~~~~~~~~~~~~~~~~~~

The bench reads the flattened Yosys netlist and, for every crossing in the table, finds the
flip-flops on the destination clock whose data or enable input the source reaches through gates
alone. From each it counts the flip-flops in a row on that clock, each feeding only the next
one's data input. The fewest over all crossings is ``sync_stages_min``, and the count of each
crossing is written to ``sync_stages.txt`` in the run folder. For the reset, the first stage is
the flip-flop with a constant data input whose asynchronous reset is ``rst_n``. A flip-flop
clocked by anything other than the five clock ports, a source missing from the netlist, or a
crossing with no flip-flop on its clock makes the bench fail.

=====================================  ===========  ===========================================
Source                                 Clock        Synchroniser
=====================================  ===========  ===========================================
``rst_n`` (release)                    REF          ``ref_reset``
``rst_n`` (release)                    CNTCLK, DIV  each counter's ``reset_release``
``window_cnt``, ``window_div``         CNTCLK, DIV  each counter's ``window_stage``
``cnt_ack``, ``div_ack``               REF          ``cnt_ack_sync``, ``div_ack_sync``
``up_seen``, ``dn_seen``               REF          ``fd_sync`` (after their OR)
``ref_clk``, ``div`` (as data)         CNTCLK       ``phase.ref_stage``, ``phase.div_stage``
``vctrl_hi``, ``vctrl_lo``             REF          ``hi_sync``, ``lo_sync``
=====================================  ===========  ===========================================

The counts and ``phase_miss`` cross to REF without a synchroniser, since REF takes them only
after the synchronised acknowledge, when they are held still. They are not in the table.

Slips on a copy
~~~~~~~~~~~~~~~

Ten slips are kept as patches in ``tests/cases/pll_ctrl_*.patch``, each headed as a deliberate
test bug. ``tests/test_logic.py`` applies each one to a copy of ``logic/`` and runs the bench on
it with ``--no-loop``, which leaves out the loop testbench. Each patch must fail exactly the
figures in the table, and the unpatched copy must pass. The eleven runs take about a minute.
The figures below come from the full
bench (``python3 benches/logic.py --logic`` on each patched copy). Only one slip fails a check of
the loop testbench, and the boundary testbench fails every one.

=================================  ==========================================  ======================
Patch                              Slip                                        With the slip
=================================  ==========================================  ======================
pll_ctrl_debounce_longer           ``DEBOUNCE_CYCLES`` 17                      ``failures`` 4
pll_ctrl_release_later             ``RELEASE_TIMEOUT`` 251                     ``failures`` 1
pll_ctrl_end_limit_equal           10% end limit taken with equality           ``failures`` 2
pll_ctrl_too_fast_equal            too-fast compare taken with equality        ``failures`` 2
pll_ctrl_tie_to_next               a tie keeps band c + 1                      ``failures`` 3
pll_ctrl_fd_sync_one_stage         ``fd_sync`` replaced by one flip-flop       ``sync_stages_min`` 1,
                                                                               ``failures`` 4
pll_ctrl_enables_on_rise           EN_PD and EN_FD registered on REF's rising  ``failures`` 6
                                   edge
pll_ctrl_window_not_restarted      a pulse no longer ends the lock window      ``failures`` 5
pll_ctrl_pulses_cut_after_timeout  pulses still end windows after the timeout  ``failures`` 6 (5 of
                                                                               them in the loop
                                                                               testbench)
pll_ctrl_retry_kept_at_restart     a register restart keeps the used retry     ``failures`` 1
=================================  ==========================================  ======================

Reset test
~~~~~~~~~~

The reset test (``logic/tb_pll_ctrl_reset.sv``) runs twice, first with CNTCLK and DIV held low and
then with them running. It watches every output bit from 1 ns after the reset falls until 2000
cycles after release, and reads all four registers every cycle. Note that RTL simulation resolves
an unknown ``if`` condition as false, so the test shows unknowns that reach an output but cannot
prove every internal flip-flop known.

Layout
------

The logic goes through the stock OpenROAD flow (ORFS) for asap7 as it is installed under
``$FLOW_HOME``. ``flow/run.sh`` runs ``make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk``
from the project's root with every result under ``build/flow/``, and starts from an empty folder
each time. ``flow/config.mk`` and ``flow/constraint.sdc`` are the flow's own files. ``make flow``
runs the flow bench, which calls the script and then reads the routed block.

Settings
~~~~~~~~

======================  ========================  ==================================================
Variable                Value                     Why
======================  ========================  ==================================================
SYNTH_HDL_FRONTEND      slang                     Yosys reads the SystemVerilog as Icarus does
CORNER                  WC                        synthesis maps at the slow corner, since the
                                                  platform's default is the fast one
CORNERS                 slow fast                 the flow repairs setup and hold at both
SLOW_LIB_FILES          $(WC_NLDM_LIB_FILES)      named files, because a glob of the NLDM folder
FAST_LIB_FILES          $(BC_NLDM_LIB_FILES)      picks up two fast libraries with the same name
CORE_UTILIZATION        45                        ends at 51% after repair and the clock trees
PLACE_DENSITY           0.60
HOLD_SLACK_MARGIN       20 (ps)                   the flow times both corners in one session,
                                                  which reads hold differently from one corner
                                                  at a time
NUM_CORES               2
======================  ========================  ==================================================

Clocks and exceptions
~~~~~~~~~~~~~~~~~~~~~

The SDC is in ps and fF, as the asap7 libraries are. Each clock is declared at its highest rate.

=========  ===========  ==========  =======================================================
Clock      Port         Period      Reason
=========  ===========  ==========  =======================================================
REF        ``ref_clk``  4000 ps     250 MHz
CNTCLK     ``cntclk``   450 ps      the ring divided by 4, up to 8.9 GHz (band 0 at the
                                    preset reaches 8.5 GHz at ff, -40 C)
DIV        ``div``      2000 ps     the same ring divided by N = 16
FD_UP      ``fd_up``    4000 ps     about one pulse a reference cycle
FD_DN      ``fd_dn``    4000 ps     about one pulse a reference cycle
=========  ===========  ==========  =======================================================

The five clocks are one asynchronous clock group each. Every crossing between them passes a
two-stage synchroniser (the window flags, the acknowledges, the pulse catchers, and REF and DIV
sampled on CNTCLK) or is a count that REF takes only after its synchronised acknowledge, when the
count is held still. Every register is still timed against its own clock. The catchers' data
input is tied high, their flag passes a synchroniser on REF, and their clear comes from REF
asynchronously by design.

``rst_n``, ``vctrl_hi`` and ``vctrl_lo`` are false paths. The reset reaches only the reset
synchronisers and the catchers' clear, and the comparators pass two flip-flops on REF. The two
unconstrained endpoints that OpenSTA lists are those synchronisers' first stages. The register
port's inputs and every output get 800 ps (a fifth of REF) outside the block. A derate of 5% is
set with ``set_timing_derate -early 0.95`` and ``-late 1.05``, which derate cell and wire
delays alike.

Flow bench
~~~~~~~~~~

``benches/flow.py`` runs the script, then opens the routed block (``6_final.odb``, ``6_final.sdc``
and ``6_final.spef``) in an OpenROAD session for each corner with that corner's Liberty only, the
way sign-off reads a block. Setup and hold slack are the worst of the slow and fast sessions. The
route count is the detailed router's last count in its log, which must complete and must agree
with its DRC report. Power comes from a third session with the typical libraries
(``$(TC_NLDM_LIB_FILES)``, 0.70 V). There every clock toggles at its SDC period, so REF runs at
250 MHz and CNTCLK at 2.2 GHz, its highest rate. The data inputs are set to 0.1 transitions a REF
cycle (``set_power_activity -input``), and OpenSTA propagates activity through the logic and the
registers from there. The bench prints a line on stderr at each flow stage and fails when a step
fails or a figure cannot be read.

Results
~~~~~~~

Figures from ``signoff sim signoff/pll.toml flow`` (flow bench, routed netlist with extracted
wire capacitance), with CNTCLK at 450 ps; at 500 ps an earlier run read 22.4 ps of setup slack
and 0.429 mW:

======================  ============  =========================================================
Figure                  Value         Where
======================  ============  =========================================================
``setup_slack_ns``      0.0202 ns     slow corner, CNTCLK's window counter
``hold_slack_ns``       0.0223 ns     fast corner
``route_violations``    0             clean after the detailed router's iterations
``power_mw``            0.658 mW      typical corner
======================  ============  =========================================================

The rows are ``flow_setup`` and ``flow_hold`` (at least 0 ns), ``flow_routed`` (at most 0) and
``power_logic`` (at most 1 mW). The block holds 231 flip-flops and 2018 cells besides the fill on
a die of 23.8 um by 23.8 um (237 um2 of cells, 50% of the core). The run took about 10 minutes of
wall time and 972 s of CPU on two cores, on a machine shared with other jobs. The detector
enables leave REF's falling edge with 890 ps to spare against the 800 ps output budget.

The power figure is a vectorless estimate, and it moves with the netlist's structure more than
with the logic's real activity. The retry and the window restart added two flip-flops, yet the
figure rose from 0.439 mW to 0.658 mW, almost all of it in combinational cells. OpenSTA's
propagation now gives the band choice's count registers (``count_c``) about 0.86 toggles a REF
cycle against 0.06 before, and the adders and compares of the distance to 4N and of the end limit
behind them carry most of the rise. Those registers change a few times in each band search, so
the estimate is pessimistic.

.. image:: plots/logic_layout.png

``make logic-layout`` draws the picture above from the last run's GDS with KLayout (M2 to M9 and
their vias). The worst setup path is CNTCLK's 8-bit count, with 20 ps to spare at 450 ps, so a
faster ring would need that counter pipelined.

The fault ``flow_cntclk_in_ns`` writes CNTCLK's period as 0.45 in the SDC, as if it were in ns.
The flow then times CNTCLK at 0.45 ps. With the patch applied to a copy of the project,
``signoff sim signoff/pll.toml flow`` read a setup slack of -0.406 ns, which fails ``flow_setup``,
and 74 mW of power, since CNTCLK then toggles at 2 THz (that run wrote the period as 0.5 against
the 500 ps of the time).

Timing budget
-------------

From reset, the logic spends about 250 ns in bias and precharge, about 570 ns in the search, and
one clean lock window with its handshakes after the loop has settled. That is 294 ns after
release for a loop already in lock, and 328 ns after the last frequency-detector pulse. This
leaves about 880 ns of the 2 us lock time for acquisition. A retry costs the 1 us of the timeout
and another 770 ns of precharge and search, so a cold start that needs one cannot lock within
2 us. The retry is there so that such a start still locks instead of ending in CAL_FAIL.
