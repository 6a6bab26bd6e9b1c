Design review
=============

The plan was reviewed before any design work, and again later from the
specification and the plan alone. The reviewers worked concrete cases by
hand and reported faults with a failing case each. The table keeps each case
that held for the plan, its fix and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At ss, 1.14 V and -20 C (and at tt) a CMFB on the first-stage loads
       leaves a second stable state with both outputs near VDD, the summing
       nodes near 0.8 V and the input pair starved. It is entered at wake-up
       when the second-stage sources lift the outputs first.
     - serious
     - The CMFB drives the second-stage PMOS sources, so a high output common
       mode always pulls the outputs down. The first stage sets its own common
       mode through resistors into its load gates.
     - startup bench (both outputs from VDD and from VSS, every corner), wake
       bench
   * - R2
     - With the CMFB sense resistors on the op-amp's output ports, an in-phase
       probe there opens only the network's common-mode path and pm_cm
       measures the wrong loop.
     - serious
     - The sense resistors have their own ports (senp, senn), and the probe
       pair sits between the op-amp outputs and everything they drive.
     - stability bench, which prints the common-mode loop gain at 10 kHz
       (it must pass 40 dB)
   * - R3
     - Asleep at ff, 1.26 V and 85 C the long LV devices leak through the tail,
       the second-stage sources and the bias branches, well above the 0.2 uA
       analog share.
     - serious
     - Every sleep path from VDD to VSS passes through an off thick-oxide
       device or two stacked off devices, with a thick-oxide footer under the
       op-amp.
     - idle bench at the fast corner, and ``make sleep-branches`` (cf_opamp
       asleep at fast, branch by branch)
   * - R4
     - Running the clock only while the sequencer counts deadlocks, and a
       flop, clock gate or buffer on the free-running clock draws 0.7 to
       1.6 uA at 40 MHz.
     - serious
     - The first cell on clk is a NAND2 driven by raw en. The synchroniser and
       a count-enabled clock gate sit behind it.
     - idle bench with the clock running, on the routed netlist of cf_seq
       (0.577 uA at fast), and the logic bench around the filter model with
       en rising at eight phases of clk
   * - R5
     - In sleep each released output rests at its own side's input, so the
       wake-up settling starts from 200% and leaves no margin after the
       common-mode reset.
     - moderate
     - cmrst shorts the outputs to each other and the summing nodes to each
       other, and ready moves to cycle 54 (1.35 us).
     - wake bench at every corner, and the logic bench, which checks that
       ready rises only once the model's output is within 1% of final
   * - R6
     - An en low pulse shorter than the flops' reset width can clear the
       enable flop and leave ready high with the bias off.
     - moderate
     - ready and enable are gated by en at the outputs, and a state with ready
       high and the bias off restarts the sequence.
     - logic bench with en low pulses of 0.2 to 3 ns and en falling in the
       middle of the count, on the RTL, the synthesised and the routed
       netlist
   * - R7
     - With the op-amp at its floors (60 dB, 40 MHz) the loop gain at 200 kHz
       is 39.7 dB, since the feedback factor there is 0.49.
     - moderate
     - The GBW floor is 45 MHz.
     - stability bench (loop gain at 200 kHz), hd3 bench
   * - C1
     - The first stage's own common-mode loop (sense resistors into the load
       gates) is a second CM loop that the probe at the op-amp outputs never
       opens, and it was expected to cross near 5 MHz with 10 to 20 degrees.
     - serious
     - The loop is brought out on its own ports (stage1cm, loadgate), its
       sense resistors are bridged by 1.2 pF, and pm_cm is the smaller of the
       CMFB loop and this loop. It measures 86 to 88 degrees at 6.5 to
       8 MHz, so the case did not hold for the circuit as built.
     - stability bench (pm_stage1_deg, pm_cm_deg)
   * - C2
     - The stock flow buffers the clk input port, since the clock is defined
       at the first gate's output. A buffer on the free-running clock draws
       about 1 uA at 40 MHz, which the idle bench on the synthesised netlist
       never sees.
     - serious
     - The flow script turns off port buffering (DONT_BUFFER_PORTS) and
       keeps the entry gate and the clock gate untouched, and the idle bench
       uses the routed netlist of cf_seq.
     - ``make flow`` and the idle bench on its routed netlist. clk loads
       only the entry gate there. The idle figure rose from 0.514 to
       0.577 uA with the routed netlist, all of it leakage of cells that the
       flow added behind the gate (design failures).
   * - C3
     - The flops start in any state at power-up. With en tied high, ready can
       rise at once with the bias off and an unsampled trim code.
     - moderate
     - en must be held low until vdd is valid and for at least 10 ns after,
       as the ports table of the datasheet states. cf_seq also restarts from
       any state that disagrees with its count within one clock, but a state
       near the end of the count can still raise ready early.
     - cf_seq test over all 1024 states of its flops with en high, and the
       reset bench (every output known by the second falling edge of clk
       from unknown flops with en low)
   * - F1
     - Asleep at ff, 1.26 V and 85 C the input source delivers 2.30 uA into
       the op-amp outputs through R1 and R2, and the second-stage NMOS pass
       it to vss with their gates clamped. The idle bench, which reads vdd
       and iref, never sees it.
     - moderate
     - MOUTFOOT, an 80/0.13 um LV NMOS on en, sits under both second-stage
       NMOS sources, so that path meets two off devices. It carries the
       second stage alone and closes no loop with the first stage.
     - idle bench (iin_ua, the input source's current, 0.061 uA at fast on
       the schematic)
   * - F2
     - The fitted Q of the trimmed response is 0.733 to 0.736 at every
       corner against 0.707, because the op-amp's finite GBW adds phase in
       the MFB loop.
     - moderate
     - C1/C2 is drawn at 3.72 instead of 4.02 for the drawn op-amp (3.63
       since the modes' switches went in), and the trim is centred again at
       code 3.
     - shape bench with the fitted Q, and the project's row q (0.707 within
       2% at every corner)
   * - F3
     - cf_opamp.sch was typed out by a script from a device table, though an
       op-amp is not a regular structure.
     - moderate
     - The schematic is maintained as the source, with its groups in
       signal-flow order and each size's reason beside its device. The
       script and its check are gone.
     - reading of xschem/cf_opamp.sch, and LVS of the drawn op-amp against it
   * - F4
     - With no reference current ready still rises at 1.34 us over an
       unbiased op-amp (81.6% from final). Without a clock ready stays low.
     - moderate
     - The datasheet's ports table says that iref must be present before en
       rises and that ready is a count, not a bias monitor.
     - datasheet
   * - F5
     - The PMOS copies of the bias tree are not cascoded. At slow the tail
       sits 94 mV and the CMFB tails 53 mV above their saturation voltages.
     - minor
     - The datasheet states which mirrors are cascoded and why the others
       are not, and the drawn op-amp keeps its CMFB tails saturated at slow.
     - operating point at slow on the extracted op-amp (datasheet, bias
       tree)

Review of the modes
-------------------

The two modes (bw for a 1 MHz cutoff, order for a third-order response) were
reviewed before they were built, with a nodal model of the half circuit
fitted to the datasheet. N5 concerns the macro's floorplan and is taken up
when the macro is drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - With R1 tapped at M, a cut of the second R1 string at node A alone
       leaves both R1a strings in parallel at M in the 1 MHz third-order
       mode (gain +2.1 dB, cutoff +15%). A switch at M sees half the output
       swing, and at 0.5% of its string it would give about -67 dBc of HD3
       at slow.
     - serious
     - The second R1 string has its own tap, joined to M by MR1M (160/0.25
       um, 19 ohm at ss, 1.14 V and -20 C, 0.1% of its string), and is cut
       at A as well (MR1A).
     - hd3 rows at slow in every response (hd3, hd3_order, hd3_bw,
       hd3_bw_order), and HD3 against swing in each mode (``make
       hd3-swing``, doc/records.rst)
   * - N2
     - A C1/C2 predistortion made for 2 MHz leaves the 1 MHz mode at
       Q = 0.693, on the row's floor, because the op-amp lifts Q half as
       much at 1 MHz.
     - moderate
     - Measured on the transistors, the lift differs by 0.020 between the
       bandwidths, more than a predistortion between them can hold within
       1%. bw therefore adds to C1 (C1WA and C1WB in cf_rcnet), and the
       2 MHz predistortion stays. The addition was 5.8% and is 4.8% since
       the summing-node capacitor of V2 went in, because that capacitor
       lifts Q by 0.5%.
     - rows q and q_bw at every corner
   * - N3
     - In third order C2 falls to 2.8 pF, so R3's noise returns through it
       at twice the second-order share and the op-amp's noise gain is 3.0
       (about 103 uVrms at tt by hand).
     - moderate
     - Budget restated with R3 as the main term. The third-order modes do
       not reach the 90 uVrms stretch.
     - noise rows in each response at every corner, and the noise split in
       each order (``make noise-split``, datasheet)
   * - N4
     - Nine macro wake runs and 54 filter runs for the new responses take CI
       past its aim.
     - moderate
     - Each mode's wake row runs on the macro at fast alone. At tt and slow
       the settle bench drives cf_filter's en and cmrst at the counted times
       and judges its output at the counted ready. The wake benches end six
       cycles after ready, with the final value from the awake twin's
       operating point.
     - superseded by V1: every response now wakes on the macro at every
       corner with cf_seq co-simulated, and the settle bench is retired
   * - N6
     - Counts set at slow leave the third-order modes 1.8% and 2.0% off
       final at fast and 85 C, where the trimmed filter settles last.
     - moderate
     - The counts are set from the settling of cf_filter at fast and 85 C
       and checked at slow.
     - wake rows in each response at every corner

Review of the modes as built
----------------------------

The modes were read as built (the network and cf_order netlists, the trim
searches, the wake waveforms and CI's logs), and CI's decks were rerun with
other corner libraries and with parts of the macro removed. The plan's
answer was then reviewed from the specification alone.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - CI took 40 min, and the ten macro transients took 130 of its 195
       CPU-minutes. On the active bench, cf_seq's 95 kit cells as
       transistors take 334 of the 465 s that 2 us of the awake macro costs.
     - serious
     - The macro benches of the filter's behaviour (wake, wake_bw,
       function) co-simulate cf_seq's RTL in Verilator through d_cosim
       (``mk/cosim.mk``, ``benches/inc/cruisefilter_cosim.inc``). idle,
       active and one cross-check wake keep the transistor cells.
     - CI time (README); cross-check rows views_edges, views_out4,
       views_out8 and views_out16 at tt
   * - V2
     - 1 MHz second order at ss devices, bcs passives, 1.14 V and 85 C:
       pm_dm 50.2 degrees (52.0 at fast), on the row's floor before the
       network is drawn. The doubled R3 loads the summing node less, so the
       loop crosses higher with less phase lead.
     - serious
     - bw switches 1.2 pF between the summing nodes (CSA and CSB in
       cf_rcnet), which lowers the feedback factor from 0.47 to 0.39 in the
       1 MHz modes. pm_dm of that response is now 58.2 degrees there and
       58.7 at fast. The drawn op-amp is unchanged.
     - pm_dm rows in every response at five corners, and the stability
       runs at the four crossings of ``make crossings`` (doc/records.rst)
   * - V3
     - The macro's wake in the 2 MHz third-order response at slow stopped
       with 'timestep too small' at the trim pin.
     - moderate
     - Every response wakes on the macro at every corner with cf_seq
       co-simulated. The run at slow now finishes (1.391 us, 0.123%).
     - wake rows in every response at five corners
   * - V4
     - A final value read a few cycles after ready sits on the same ringing
       lobe as the value at ready and hides most of the error (0.43% read
       as 0.21% four cycles short of the count).
     - serious
     - The final value comes from the awake twin, which has settled since
       the supply came up, and the trim search keeps the twin.
     - wake benches (``benches/wake.sp``)
   * - V5
     - A cross-check of the two logic views at ready cannot see a one-cycle
       slip, and a reversed vector does not show at a symmetric code. The
       routed netlist in Verilator raises ready two cycles early.
     - serious
     - The RTL, not the routed netlist, is co-simulated. The cross-check
       runs the 2 MHz third-order response at code 6 with en half a cycle
       from the counted clk edges, and compares the enable, cmrst and ready
       edges (within 2 ns) and the output 4, 8 and 16 cycles after cmrst
       falls (within 0.5% of final).
     - rows views_edges, views_out4, views_out8 and views_out16 at tt
       (``benches/wake_views.sp``)
   * - V6
     - The crossings that set the thinnest margins ran only outside CI, so
       wiring or compensation could take them below a row unseen.
     - moderate
     - Two crossings are corners of ``signoff/cruisefilter.toml`` beside the
       locked three: ss_bcs_hot (ss devices, bcs passives, 1.14 V, 85 C)
       and ff_wcs_hot (ff devices, wcs passives, 1.26 V, 85 C).
     - every row without its own corners, at five corners
   * - V7
     - Icarus through d_cosim cannot be reset, so after the trim search the
       co-simulated outputs stay at 0 with warnings only.
     - serious
     - Verilator through vlnggen, which survives the reset. The wrapper
       holds its outputs at 0 until the first clk edge of each run, because
       the shim keeps its last outputs across a reset (doc/design_failures.rst).
       A run whose ready never rises fails the wake and function benches.
     - wake and function rows, and a library with its outputs held at 0,
       which fails both benches (one run outside CI, not kept)

Review of the drawn op-amp
--------------------------

One case of this review concerns the benches as they stand. The others
concern the op-amp's layout and the datasheet, and are taken up when the
leaves and the macro are drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 28 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M5
     - The idle bench's operating point of the sleeping macro fails at slow,
       so there is no power-down figure there.
     - minor
     - The idle bench starts from zero with the supply stepping up, holds
       the clock low for 10 us while the leakage settles, and reads ten
       clock cycles. Its row stays at fast.
     - idle row at fast, and the idle_corners stretch row, which prints
       the figure at every corner
