Design notes
============

These notes keep each design failure met while the transistor-level design was built and taken to the corners,
with its cause and its fix, and the attempts on every figure that missed. Each figure names the command or run
that gave it.

Modulator timing
----------------

The integrator uses correlated double sampling. The top plates of Cdv and Cbe stay on the summing node sn. In φ1
the switch u closes the OTA in unity gain, so sn sits at vcm plus the offset while the bottom plates sample e1
and e5. In φ2 the switch fb joins sn to ci, the free plate of C_int, whose other plate hangs from vint, and only
the selected bottom plate moves. u and fb both open with sn at vcm plus the offset, so their injections do not
depend on vint (design review C4), and fb is a little wider than u (0.45 against 0.42 µm), which takes out most
of the charge that the two leave behind.

Every phase edge follows a clock edge, through three delay stages of about 3 ns each at typical, shorter at the
fast corners (so that run from the controller is settled), and a chain of five taps a few hundred picoseconds
apart:

.. list-table::
   :header-rows: 1

   * - Edge
     - What happens, in order
   * - clk rises (φ1)
     - fb opens, u closes, the transfer switch opens, the strobe rises, then the bottom plates return to their
       sampling nodes and the sel latches open. The dv latch takes the comparator's decision in a window of
       about 9 ns after the strobe.
   * - clk falls (φ2)
     - u opens (the sampling edge), fb closes and the hold switch of the capacitor that transfers opens, the
       strobe falls, then the transfer switch closes.

With run low the chain rests in φ2, the sel latches are transparent, and the dv latch holds, so the last
transfer stays as it is and vint keeps the residue. The dv latch is held reset until the first int_rst, and the
controller holds int_rst high from reset to the first start, so before any conversion vint sits at vcm and the
emitters at their running values (design review C6).

The comparator is a StrongARM latch with its inputs on vint and ci. In φ1, with fb open, vint − ci is the
integrator's charge over C_int, so the comparator reads the state directly and needs no reference, and the
strobe may come as soon as fb has opened (``fb_to_strobe_ns`` in the conversion bench). The comparator holds its
decision statically through φ1. Its tail is precharged to vdd with the outputs, so the charge parked on the gate
at ci is the same at every capture, and the input on vint is 4 % wider than the one on ci. That offset of a few
millivolts only shifts vint's band, and it decides the tie of the reset cycle, where the two inputs are joined.

Because no edge is timed by an analog ramp, the simulator can take long steps between clock edges:
``set xtrtol=7`` holds with no step cap, where the first cut, with five current-starved ramps, needed trtol 1 and
a 50 ns cap (design review C3). Over 24 cycles the bits matched a run with trtol 1, chgtol 1e-16 and a 50 ns
cap, and vint agreed within 0.3 mV at every capture.

Failures met
------------

The first table holds the failures of the first transistor cut at typical. Where a later change replaced a fix,
its row says so, and the second table holds the failures met while the corners were closed, the modulator was
rebuilt and the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The startup bench read 2 % error at tt, 25 °C with every node voltage settled.
     - The trapezoidal method left the ammeter currents about 4 % high and drifting between 500 and 600 µs.
     - ``option method=gear`` in the startup bench, then 0 %.
   * - The bias started in a relaxation oscillation at 1.62 V (5.3 nA against 196.7 nA at 500 µs, tt, 70 °C).
     - Hard start-up pull-downs overshot the loop four to five times, then the one-unit OTA sink discharged the
       20 pF on vbp slowly.
     - Weak, long pull-downs, a later release and a sink of two units.
   * - The bias loop had 58.4° to 62.7° of phase margin.
     - A one-unit output sink in bias_ota.
     - Two units, 72° to 77°.
   * - ngspice stopped at ss with a BSIM4 Fatal (Pclm negative).
     - pfet_01v8 and nfet_01v8 at W = 0.42 µm and L = 20 µm.
     - Segments of L = 8 µm in series.
   * - Operating points at ss, 1.62 V, 0 °C, and under mismatch, landed on states with 130 kV to 17 MV on a
       bias node, or stopped ngspice with ``Error: 1.1e+172, 2 out of range for ^`` during gmin stepping.
     - res_xhigh_po's voltage-coefficient model lets a long chain carry a finite current at any voltage, so
       Newton, started far away, found states that no silicon has.
     - The tap lifts (R_L, 31 segments) moved to res_high_po, which has a linear model and a proper
       temperature coefficient. Rb and R_β stay res_xhigh_po as the specification asks. Every internal node of
       ptat_bias, bias_ota and the unit stacks got a ``.nodeset`` from a converged operating point at tt, 25 °C,
       and the error and ratio benches fell back on a 1 ms power-up transient (``optran``). Both were replaced
       later by guesses per corner in the benches and no fallback (second table).
   * - The default tolerances left e1 about 0.5 mV off in the operating point.
     - reltol = 1e-3.
     - The error, ratio, stability and startup benches solve their operating points with reltol = 1e-6,
       vntol = 1 nV, abstol = 1e-15.
   * - The phase generator's delay cell inverted, and the first 98-cycle run showed ΔVBE = −0.48 V.
     - Three inversions in the cell.
     - A fourth stage.
   * - int_ota had 12 dB of gain.
     - pfet narrow-width effect: a 0.8 µm diode against 4.4 µm sources gave 0.3 µA instead of 0.88 µA.
     - Equal-width units.
   * - The int_ota output mirror sat in triode (VDS 0.08 V against 0.17 V needed, 53 dB of gain).
     - Mirror too narrow, nfet cascode gate too low.
     - Mirror 2/4, cascode gate raised.
   * - nfet_01v8 could not serve as the top-plate switches u and fb (overdrive −0.36 V at vint = 1.0 V, ss,
       1.62 V, and 17° of phase margin).
     - The plan's headroom table left out the body effect at a source of 0.8 to 1.0 V.
     - u, fb and rst are nfet_01v8_lvt.
   * - With equal u and fb switches vint drifted by +85 µV per cycle with no input (−4.7e-4 in μ over 96 cycles).
     - Their injections split unequally between the summing node and the output.
     - fb widened to 0.5 µm, then −8.5 µV per cycle.
   * - Latches in phase_gen and the StrongARM flipped during φ2 in long runs (six dv flips in a 96-cycle ss run,
       μ error 1.17e-3).
     - Phases built from five slow current-starved delay ramps, whose transitions overlap in the logic.
     - The conversion decks capped the step at 50 ns with ``method=gear``. Replaced later by a phase generator
       whose every edge follows a clock edge (Modulator timing).
   * - In the idle state before the first start, e5 sat at 0.02 V and vint at the rail (hand run of the
       conversion deck, 0 to 45 µs).
     - The dv latch is transparent only in φ1, so after power-up it holds whatever the operating point gave it,
       and the frozen end-of-φ2 state can then turn on Cbe's switch to vss and its hold switch to e5 together.
     - Not mended in the first cut. Opening the dv latch while run is low was tried, but then dv fell at the end
       of every conversion, and the frozen φ2 turned a last ΔVBE transfer into a VBE transfer, so vint lost the
       residue (supply bench at tt, residues of 0.166 V and readings near −0.9 °C). The sel latches came up
       with several units on e1 as well. Mended later: the sel latches are transparent while run is low, the
       dv latch is reset until the first int_rst, and the controller holds int_rst from reset to the first
       start. The conversion post script now fails on an idle state off the running values.
   * - The whole-circuit 96-cycle conversion read −2.28 °C against the reading of its own node voltages at tt
       (sign-off run of the previous commit), and −1.83 to −2.48 °C at the other corners.
     - The charge per cycle was off by about 1 fC. The strobe's kickback had only 0.46 µs to settle before fb
       opened. The kickback also landed on vcm (2 pF behind 1.4 MΩ, τ about 3 µs), and so did the ramps of
       phase_gen through nbias, so vcm and nbias differed by 0.3 to 0.6 mV between the two sampling edges. And
       the bottom plates went back to their sampling nodes while the summing node floated, so the OTA ran to a
       rail every cycle, with 400 µA spikes.
     - The phase order and the comparator reference described above. A hand run of the first cycles then
       showed a charge error of −0.03 fC per cycle against the ideal transfer of the node voltages, where it had
       been about 1 fC.
   * - The operating point of the whole circuit landed on a state with the bias off (vcm at 1.797 V and the
       logic at mid-rail) once ``option bypass=1`` was set (hand runs of the conversion deck).
     - Device bypass skipped the loads that gmin stepping needs.
     - The conversion decks do not use bypass.
   * - With ``set xtrtol=7`` the SR latch after the StrongARM flipped in the middle of a 0.19 µs strobe, and
       with a 1 µs step cap the six sel latches flipped together when φ1e fell (hand runs, 135 µs).
     - XSPICE lowers trtol to 1 for the whole circuit when an A device is present. Back at 7, the larger steps
       let the simulator leave a held state.
     - trtol stayed at 1 and the step cap at 50 ns in the first cut. The rebuilt phase generator runs at
       xtrtol 7 with no cap.
   * - The error bench gave no value at slow_cold and fast_hot: every one of the 40 mismatch samples there
       reported a false operating point (sign-off run of this commit's parent).
     - Newton fails at those corners under mismatch, and the power-up transient that replaces gmin stepping
       (``optran``) leaves the circuit unpowered for the points that follow it, so e1 and e5 read zero.
     - Not mended in the first cut: without optran, gmin stepping printed res_xhigh_po overflow errors
       (``9.5366e+201, 2 out of range for ^``) at slow_cold and once landed on a state with vcm near −35 kV.
       Mended later by starting guesses per corner and temperature (second table and Starting guesses).
   * - integrator_pm was 49.1° at slow_cold, 0 °C (sign-off run), against 62.5° in the block run with an ideal
       bias.
     - The real bias gives less int_ota current at ss, 0 °C, and in φ2 with vint at 1.0 V the fb switch is
       just below threshold, so its resistance sets the second pole.
     - u and fb doubled, to 0.84 and 0.88 µm, then 71.3° at slow_cold, 0 °C
       (``signoff sim signoff/alstherm_dem.toml stability --corner slow_cold``). fb's width was set for the
       injection balance from hand runs of the first cycles with u at 0.84 µm: fb at 0.9, 1.0 and 1.1 µm gave
       −0.016, −0.077 and −0.14 fC a cycle against the ideal transfer, and 0.88 µm gave +0.005 fC after a VBE
       transfer and −0.012 fC after a ΔVBE transfer. The rebuilt integrator, with fb on the summing node, uses
       0.42 and 0.45 µm and has 93° to 105° (Modulator timing).
   * - The reading moved by 0.32 °C at tt and 0.53 °C at slow_cold from 1.62 V to 1.98 V (sign-off run,
       supply bench, 24-cycle conversions), against 0.2 °C. At fast_hot it moved by 0.12 °C.
     - The charge error per cycle of about 1 fC described above, of which the kickback and the coupling into
       vcm and nbias depend on the supply.
     - Mended by the same changes. The reading then moved by 0.015 °C at tt, 0.017 °C at slow_cold and
       0.0065 °C at fast_hot (clean-clone runs of ``.ci/run`` of commits 3778c3b and f13f590, SIGNOFF OPEN). An earlier
       ``signoff sim`` run at tt had given 0.037 °C.

.. list-table::
   :header-rows: 1
   :widths: 25 40 35

   * - Failure
     - Cause
     - Fix
   * - The error bench gave no value at slow_cold and fast_hot (every sample of the previous sign-off run).
     - Starting guesses from tt, 1.8 V, 25 °C held in the cells, and an ``optran`` fallback that left the supply
       at zero for every later point.
     - Guesses per corner and temperature in the benches, from power-up transients (``make guesses``), and no
       fallback. All 20 samples then gave 15 temperatures at each corner.
   * - ``.if (vdd == 1.62)`` around a set of ``.nodeset`` lines stopped ngspice with "Undefined parameter [rrdl]".
     - With ``.if`` in the deck, ngspice evaluates the kit's models before their parameters.
     - A ternary on vdd in each ``.nodeset`` value.
   * - With ``option gminsteps=0 srcsteps=0`` the error bench still fell back on a transient operating point, and
       after ``reset`` the tolerances were the defaults again.
     - ngspice 45 runs ``optran`` after the steppings by default, and ``reset`` rebuilds the options from the
       netlist.
     - ``optran 1 0 0 0 1u 0`` in the control block and the tolerances in an ``.options`` line.
   * - At fast_hot the DC sweep of temperature stopped converging below 23.65 °C, even in 0.05 °C steps.
     - Not found inside ngspice. A lone PNP sweeps, and each point converges from its own guesses.
     - One operating point per temperature, each from that temperature's guesses.
   * - The startup bench failed at ff with high res and cap, 1.98 V and 70 °C (crossed corner).
     - The transient's first point was solved at the supply's DC value, so the bench never started from 0 V: the
       supply fell to zero in the first step and the bias restarted from charged nodes.
     - ``tran ... uic``, a true power-up from 0 V. Every startup point then gave 0 %.
   * - pnp_quad failed DRC rule psdm.1 (16 marks) at a 6.8 µm pitch.
     - The p+ implant around each collector tap reaches 0.125 µm past it.
     - A 7.1 µm pitch.
   * - unit_array failed LVS with u3_c and u5_c joined.
     - A lane's u_c track crossed another unit's column at the height of a via pad.
     - Lanes four source rows apart, with every u_c track midway between two rows.
   * - Half sources as two parallel stacks of 1.65/20 moved the nominal untrimmed error by −1 °C.
     - W = 1.65 µm falls in another model bin than the bias's 3.3/20, and carried 13 to 25 % more current,
       depending on temperature.
     - Four 3.3/15 in series, the same W/L and gate area, 0.9915 to 0.9955 of the bias unit's current.
   * - With the four-device stacks, 8 of 20 error runs at tt voided.
     - Newton does not find the stacks' inner nodes from a cold start in some samples.
     - The generated guesses cover every inner node of the stacks.
   * - The planted steering fault voided every ratio run instead of failing dem_ratio.
     - The ratio bench judged its operating point by e1 and e5, which the fault moves.
     - The false-operating-point check looks at the bias only (vbp, vcm and the bias PNPs' ΔVBE).
   * - The stability bench voided on the extracted core (no such device m.xcore.xunits.xms1c).
     - Extraction renumbers devices, so ``@m`` parameters of the drawn core can't be read.
     - The unit's margins from its node voltages, less the VDSAT of the bias leg's device with the same gate.
   * - Under the planted steering fault every ratio run stopped with ".nodeset syntax error".
     - With two units wired alike LVS cannot pair their inner nets, so the extraction named them from positions,
       and a ``.nodeset`` on a node that does not exist is an error in ngspice.
     - Text labels on the stacks' inner nets in the layout.
   * - With the ramp-timed sampling edge of the first rebuild and xtrtol 7, dv flipped twice in 12 cycles
       (conversion error −6.8 °C).
     - A 1.16 µs step ran into the ramp's regenerative trip, and the next 16 ns step held the whole trip, all five
       taps and the latch closings, so their order was lost.
     - No analog-timed edge at all: every phase edge follows a clock edge, which is a breakpoint.
   * - A 40 ns RC delay before φ1 flipped the dv latch even at trtol 1 with a 50 ns cap.
     - A 30 ns step across the inverter's threshold, in which Newton wandered.
     - Three 3 ns delay stages.
   * - At rest the whole-circuit deck took 25 Newton iterations a step (1 ms of idle, 251 s of CPU).
     - The controller's dac_bridge outputs fed only a behavioural source.
     - 1 kΩ on each dac output: 300 µs of power-up in 24 s.
   * - With xtrtol 7 Icarus printed "time reversal", and the count differed from the dv bits (14 against 12).
     - The analog solver rejected steps after d_cosim had run at a clock edge inside the phase generator's edges,
       and the co-simulation cannot step back.
     - The controller takes a logic-level copy of the clock with sharp edges at the analog clock's half swing, and
       dv through a bridge delayed by 1 µs, well inside φ1.
   * - A run falling 3 ns after φ1 began would abort φ1 after u closed and corrupt the residue.
     - φ1 started at the clock edge, the same edge that ends run.
     - φ1 waits about 10 ns for run.
   * - At slow_cold one cycle made a VBE transfer after a ΔVBE decision (vint 150 fC off).
     - The dv latch closed on the tap after the strobe fell, and the comparator's precharge had already raised its
       low output.
     - The strobe falls three taps after the decision latch closes.
   * - In the reset cycle the comparator and the dv latch sat half way for the whole of φ1 at slow_cold.
     - The reset switch joins the comparator's two inputs, and a symmetric StrongARM then has no decision.
     - The input on vint is 4 % wider, a few millivolts of offset.
   * - One cycle drew 40.7 µA through all of φ1 (supply current 5.54 µA against 5.35 µA at tt).
     - With steps far longer than the latch's regeneration time (about 50 ps), the implicit integration damps the
       unstable mode, so a comparator that has not tipped when the steps grow stays balanced in the simulator.
     - The dv latch is set or reset only in a window of about 9 ns after the strobe, so an undecided comparator
       leaves the previous decision, and the comparator's tail is 0.42/2, deciding in 4 to 5.4 ns for 1.5 to
       3.5 mV at every corner.
   * - dv flipped at a falling edge with its window shut.
     - Newton steps across a busy time step carried a latch of 3 fF nodes over.
     - 50 fF of MIM on dv and dvb.
   * - The charge parked on the comparator's gate at ci followed vint, about −400 aC/V a cycle.
     - The input pair conducted between decisions.
     - The tail is precharged to vdd with the outputs, then about ±50 aC/V.
   * - At slow_cold the operating point at 0 V supply stopped with "2.9599e+188, 2 out of range for ^" in Rb.
     - res_xhigh_po's behavioural body during gmin stepping.
     - The whole-circuit decks start the transient from every node at 0 V (``uic``), the state of a chip before
       its supply ramps.
   * - The reading moved by 0.10 °C at tt and 0.13 °C at slow_cold from 1.62 V to 1.98 V, against 0.0065 to
       0.017 °C in the first cut (met, limit 0.2 °C).
     - The charge per cycle moves with the supply, −52 aC/V with fb at 0.475 µm and u at 0.42 µm. With equal
       widths it hardly moves (36.8 and 33.6 aC at 1.62 and 1.98 V) but sits at +35 aC. Neither more
       capacitance on vint nor a slower fb edge moved it. Most of it was found later to be ngspice's gmin
       across the summing node's junctions (Agreement).
     - fb at 0.475 µm kept the conversion error at tt and fast_hot near zero at the cost of this shift. It is
       0.45 µm since the crossed corner ff_rc_high (Crossed corners).
   * - At tt and 25 °C the transfer-charge block run voided itself, so resolution and agreement had no value
       there (clean-clone run of commit 018112f).
     - The modulator had no starting guesses. Newton failed at every point, and on the way ngspice's dynamic gmin
       stepping took res_xhigh_po (xbias.xrb2) out of range and printed an error before true gmin stepping
       converged.
     - Starting guesses for the modulator's nodes from power-up transients, with which Newton converges at
       once (Agreement).

Whole-circuit conversion
------------------------

The 96-cycle conversion of the whole circuit, with the controller in d_cosim and the extracted core, gave these
figures in the sign-off run of ``bash .ci/run`` on a clean clone of commit e6da0e2, equal to those of the run on
commit b714c4d. These figures predate the vcm filter and the shuffled order. The clean-clone run of commit
018112f, which has both, gave −0.154 °C at tt, −0.224 °C at slow_cold, −0.237 °C at fast_hot, supply
shifts of 0.023 to 0.089 °C and the same supply currents to 0.01 µA (README, Results). The conversion error compares
the reading from the count and the residue with the reading of the mean node voltages that the capacitors
sampled, and the supply shift comes from the supply bench's two 24-cycle conversions at 25 °C.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count of 96
     - Reading
     - Conversion error
     - Supply current
     - Supply shift
   * - tt, 1.8 V, 25 °C
     - 49
     - 24.842 °C
     - −0.144 °C
     - 5.36 µA
     - 0.067 °C
   * - slow_cold, ss, 1.62 V, 0 °C
     - 45
     - −0.137 °C
     - −0.227 °C
     - 4.21 µA
     - 0.011 °C
   * - fast_hot, ff, 1.98 V, 70 °C
     - 56
     - 69.737 °C
     - −0.235 °C
     - 7.64 µA
     - 0.083 °C
   * - ss_rc_low, ss, 1.62 V, 0 °C, low res and cap
     - 45
     - −0.243 °C
     - −0.169 °C
     - 5.65 µA
     - 0.036 °C
   * - ff_rc_high, ff, 1.98 V, 70 °C, high res and cap
     - 56
     - 69.712 °C
     - −0.238 °C
     - 5.79 µA
     - 0.162 °C

At tt with three seeded mismatch samples (the project's row conversion_mismatch) the conversion error ran from
−0.160 to −0.029 °C in the same run. The conversion error is negative at every corner, a charge of 20 to 40 aC a
cycle that the modulator leaves behind. Most of it is ngspice's gmin across the summing node's junctions, and the
rest is the top-plate switches' injection and the integration's own error at reltol 1e-3 (Agreement). At slow_cold
vint still moves by 20 to 40 µV in the last 2 µs of φ2, a slow tail of the integrator with the real bias at ss and
0 °C. Doubling u and fb did not move it (40 against 37 aC over 24 cycles). With fb at 0.475 µm the errors were
−0.074 to −0.179 °C at the three locked corners, but the supply shift at ff_rc_high was 0.244 °C (Crossed corners),
so fb is 0.45 µm and every row is met with at least 0.06 °C to spare.

The residue is read from vint just before fb opens after the reset cycle, while the reset switch is still
closed, so the charge that the reset switch injects as it opens is counted in the conversion error, about
0.01 °C by estimate.

Starting guesses
----------------

The bias and the core have no starting guesses of their own. Newton needs them: under mismatch it failed at
most points of slow_cold from the tt guesses that the cells used to carry, and the ``optran`` fallback that
stood in then left the supply at zero for every point after it. ``make guesses`` (``alstherm/guesses.py``) now
powers the bias and the core up from 0 V in 1 ms transients at each corner's process, supply and passives, at
0 to 70 °C, and fits a quadratic in temperature to every node. It writes ``benches/guesses.inc``, which the
error, ratio and startup benches include. Each ``.nodeset`` value picks its set with a ternary on ``vdd``,
because ``.if`` in a deck that includes the kit makes ngspice read the kit's models before their parameters.
A bench sets ``guess_temp`` by ``alterparam`` and ``reset`` before each temperature and reads two marker
sources back, so a deck at a supply or temperature with no set stops with an error.

Newton runs alone. ``optran 1 0 0 0 1u 0`` in the control block and ``gminsteps=0 srcsteps=0`` in an
``.options`` line turn off the transient operating point and both kinds of stepping, so a point that does not
converge voids the run. The options are a netlist line because ``reset`` drops those set in ``.control``. Every
bench checks v(vdd) against the supply it applied. The error bench solves one operating point per temperature
and phase, because a DC sweep of temperature stopped converging from its own neighbour below 24 °C at
fast_hot, even in 0.05 °C steps, while each point converges from its own guesses. The stability bench alone
keeps gmin stepping, for the three int_ota copies of its integrator part, and checks the bias's ΔVBE and vcm
after it.

Bias chains and β
-----------------

Each kit MOSFET adds five internal nodes, and res_xhigh_po costs as much as three MOSFETs an iteration. The
cascode-gate diode of ptat_bias went from 15 × 3.3/20 to 5 × 0.84/20 (vbp − vbpc within 7 mV of before at every
corner), the start-up pull-up from 24 × 0.42/8 to 6 × 0.42/16, and the vcm and Miller resistors to res_high_po.
Only Rb and Rβ remain res_xhigh_po. The whole circuit went from 2192 to 1998 equations, and the first 30 µs of
the conversion deck from 31.3 to 26.5 s of CPU (hand copies of the composed deck, ``/usr/bin/time``). vcm now
moves by −12 to +18 mV over the corners (0.814 to 0.845 V), because res_high_po has a temperature coefficient
and Rb in ngspice has none.

Rβ = Rb/5 cancels the base current of Q_b5, which runs 5·I_u in one unit, while core Q5 runs 1.25·I_u in each
of its four units. The error bench prints beta_core (a replica unit at the core's density, because extraction
renumbers the core's own devices) and beta_bias. β of the bias PNP runs 3 to 8 % above the core's (tt 11.3 to
17.5 against 11.9 to 18.3 from 0 to 70 °C), which leaves the core's collector current 0.25 to 0.45 % off
ΔVBE/Rb and moves VBE by about 0.05 mV over the range. A density-matched bias (Q_b1 and Q_b5 of four units each)
was simulated with its own fit: the nominal trimmed error moved by at most 0.003 °C at every corner
(``signoff sim signoff/alstherm_dem.toml error --corner X --samples 0`` on a copy of each design). The bias PNPs
stay single units.

Drawn core
----------

``layout/core.tcl`` draws both cells in Magic with the kit's device generators, and ``make layout`` writes their
GDS into build/layout. pnp_quad is a 6 × 4 grid of W3p40L3p40 cells at a 7.1 µm pitch, with Q1 and Q5 as ABBA
over BAAB in the middle and a ring of dummies tied to vss. unit_array has 14 source rows (a dummy, units A to F,
F to A, a dummy), and beside them one lane per unit with the cascode, the steering pair and the two inverters.
Each unit is four 3.3/15 pfets in series, two in each half, so a linear gradient cancels within the unit. The
bias legs keep three 3.3/20 in series, the same W/L and gate area, and a unit carries 0.9915 to 0.9955 of a bias
leg's current from 0 to 70 °C because the two lengths fall in different model bins. The shift is common to every
unit and is absorbed by the fit and the trim. The fit of A, B and α was made again on the extracted core
(``make fit``: A = 623.90, B = 290.99, α = 15.764), and the nominal trimmed error at tt is then −0.0039 to
0.0028 °C (``signoff sim signoff/alstherm_dem.toml error --corner tt --samples 0``). The
inner nets of the stacks carry text labels, so that an extraction that LVS cannot pair by name (two units wired
alike, as in the planted steering fault) still has the names that the starting guesses use.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - pnp_quad
     - 1181.6 µm²
     - 36.7 fF
   * - unit_array
     - 6337.1 µm²
     - 797.2 fF

The figures come from ``signoff run signoff/alstherm_core.toml`` (SIGNOFF PASS, DRC and LVS clean, dem_ratio
5.000176 on the extracted core, both planted faults caught).

Crossed corners
---------------

Each block's shortest bench was also run at the crossings that the specification's ranges allow, outside the
locked corners: ss at 70 °C and 1.62 V, ff at 70 °C and 1.62 V, ff at 0 °C and 1.98 V, and the passives against
the transistors, ss with low resistors and capacitors and ff with high ones (``signoff sim`` with ``--at`` and a
scratch configuration that added those corners). The bias, the core and the integrator's stability held
everywhere but in two cases, and the modulator's conversion held everywhere.

.. list-table::
   :header-rows: 1

   * - Case
     - Crossing
     - Failure, and what mended it
   * - startup
     - ff, high res and cap, 1.98 V, 70 °C
     - The bench's transient did not start from an unpowered circuit (second failures table). Mended by
       ``uic``, then 0 %.
   * - integrator_pm
     - ss, low res and cap, 1.62 V, 0 °C
     - 59.2° with the first integrator, against 60°. The rebuilt integrator has 94.3° there.
   * - supply_shift
     - ff, high res and cap, 25 °C
     - 0.244 °C against 0.2 °C with fb at 0.475 µm. Mended by fb at 0.45 µm (attempts below).

The three cases are kept as rows on two corners of the project's own, ss_rc_low and ff_rc_high, in a
configuration of their own, ``signoff/alstherm_crossed.toml``, which shares the cells and transistor benches of
``signoff/alstherm_blocks.toml`` with the front end's configuration. Its rows hold the transistor figures to the
specification's limits there: start-up at 1.62 V at both temperature ends and at 1.98 V and 70 °C, both phase
margins, the supply shift, the conversion error and the supply current. The model's rows (resolution and
agreement) run at the specification's three corners only, because the agreement row alone would otherwise add six
whole-circuit runs to CI.

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt on the supply shift at ff_rc_high
     - Figures
     - Run
   * - 1. fb 0.475 µm, u 0.42 µm
     - supply shift 0.244 °C at ff_rc_high, 0.076 to 0.129 °C at the locked corners; conversion error −0.074 to
       −0.179 °C at the locked corners and −0.140 °C at ff_rc_high
     - ``signoff sim signoff/alstherm_dem.toml conversion supply --corner ss_rc_low,ff_rc_high --samples 0`` and
       the same at the locked corners
   * - 2. fb 0.42 µm, equal widths
     - supply shift 0.012 to 0.140 °C, but the conversion error reached −0.378 °C at fast_hot. Missed.
     - ``signoff sim signoff/alstherm_dem.toml conversion supply --corner tt,slow_cold,fast_hot,ff_rc_high
       --samples 0`` on a copy
   * - 3. fb 0.45 µm
     - supply shift 0.005 to 0.162 °C, conversion error −0.144 to −0.238 °C. Met, and kept.
     - the same command on a copy

The shift at ff_rc_high stays at 0.14 °C even with equal widths, so most of it does not come from the two
switches' widths, and the conversion error runs negative at every corner. Both point to a charge that the
modulator leaves each cycle, which the Agreement section takes apart.

Rotation order
--------------

The unit on e1 changes every clock, and the order in which the six units take their turn decides how their
mismatch reaches the reading. An order that keeps step with the bitstream sends the ΔVBE transfers to the same
units group after group, so the unit errors add up over the conversion instead of averaging out. The controller
offers three orders: the shuffled order (the default), barrel order (BARREL_ORDER = 1) and dem_mode, which steps
only after a ΔVBE transfer. ``make rotation-study`` compares them twice, in the model with the core's own unit
currents and in a behavioural loop. Neither study gates anything, and the target is not part of CI.

Model study
~~~~~~~~~~~

``alstherm/rotation_study.py`` takes the unit currents from the 30 mismatch samples of the ratio bench at tt
(``signoff sim signoff/alstherm_dem.toml ratio --corner tt --samples 30``). Each run prints the ratio
r = I(out5)/I(out1) of every phase, and with unit k on out1 that unit carries 1/(1 + r) of the total. The six
shares add up to 1 within 1.4e-5 in every sample, and the unit errors have σ = 0.26 % (at most 0.62 %). The other
parameters of the model come from block runs at tt at 0 to 80 °C in steps of 10 °C, through the bench
``model_params``, which runs the resolution bench's block runs and writes the parameters file alone. No row reads
it, and it runs only when named. Between those temperatures the parameters are interpolated linearly, the
saturation currents in the log, and each sample's unit errors replace the block runs' own.

For every order and sample, a 4092-cycle conversion with the noise off is read from its count and residue through
the committed fit and compared with the reading of the same parameters with six equal units. A conversion of the
model with the controller in Icarus takes about 0.25 s, which is too slow for the fine sweeps that the narrow
peaks need, so the sweeps run on a vectorised Python mirror of the model's charge balance with the controller's
three sequences. The steps are 0.002 °C from 0 to 80 °C, and 0.0001 °C over ±0.004 °C around the four largest
peaks of each order. Before its figures are printed, the study runs the model in Icarus at 15 points (each order
at 5, 37.5 and 70.7 °C and at its own worst points) and fails unless the mirror gives the same count and a residue
within 1 µV. On the run below the counts were equal and the residues agreed within 1e-13 V.

The figures of ``make rotation-study JOBS=2`` on commit d0a0651, which took 10.3 minutes with two processes
(3.2 minutes of it the behavioural study and about 4 minutes the model study's sweeps):

.. list-table::
   :header-rows: 1

   * - Order
     - Worst error, 0 to 70 °C
     - At, sample
     - rms over samples there
     - Worst error, 0 to 80 °C
     - At, sample
     - rms over samples there
   * - shuffled (the default)
     - +0.050 °C
     - 18.703 °C, 30
     - 0.013 °C
     - +0.050 °C
     - 18.703 °C, 30
     - 0.013 °C
   * - barrel
     - +0.094 °C
     - 41.724 °C, 8
     - 0.030 °C
     - −0.274 °C
     - 71.023 °C, 30
     - 0.057 °C
   * - dem_mode
     - +0.020 °C
     - 18.718 °C, 22
     - 0.014 °C
     - +0.020 °C
     - 18.718 °C, 22
     - 0.014 °C

μ = ½ reads 18.6 °C through the committed fit. There the OTA's finite gain (about 83 dB) gives the first-order
loop a dead zone, and even six equal units read up to 0.030 °C low against their node voltages (the study's
equal-units row), over 18.62 to 18.72 °C in a hand run of the mirror. Mismatch moves the edges of that zone a
little in every order, and the shuffled order breaks it up, so the difference from equal units peaks there for
the shuffled order and dem_mode. The study also prints each sample's error against its own
node voltages (μ of the emitters averaged over the six phases, as the error bench takes it), where the dead zone
counts against every order alike. From 0 to 70 °C the worst of those are −0.045 °C for the shuffled order
(27.362 °C), −0.099 °C for barrel order (53.522 °C) and −0.031 °C for dem_mode (18.717 °C, the dead zone itself).
A sweep of the shuffled order from the same inputs that leaves out 18.4 to 19.0 °C gave a worst of 0.041 °C
against equal units, at 27.362 °C (hand run of the study's mirror).

Barrel order locks at μ = 7/12, which reads 70.7 °C through the committed fit, at the top of the range. In a hand
run of the mirror from 69 to 72 °C the worst error over the samples was 0.062 °C just below 70 °C, 0.24 °C at
70.4 °C and 0.27 °C at 71.0 °C, and it fell below 0.06 °C only above 71.5 °C. The lock sits at a fixed μ, and
before the trim a part can read up to 0.9 °C off (the untrimmed error in the sign-off run), so some parts would
meet it inside the range.

The shuffled order stays the default. Among the orders that rotate every clock it has about half of barrel
order's worst error from 0 to 70 °C and a fifth of it up to 80 °C, with no peak at the top of the range. dem_mode
is lower still, but it steps only after ΔVBE transfers, so it stays a mode.

Behavioural study
~~~~~~~~~~~~~~~~~

``tests/test_rotation_order.py`` drives the controller's own pointer sequences, from Icarus, through a
behavioural first-order loop with six unit sources of σ = 0.5 % (seed 1), N = 4092, sweeping μ from 0.45 to 0.60
in steps of 2e-4 and then finely around each order's worst point. The worst reading errors with 640 °C per unit
of μ were these (commit cb01a2d, and the same again in the run above). The last column keeps the μ that the
committed fit reads as 0 to 70 °C.

.. list-table::
   :header-rows: 1

   * - Order
     - Worst error, μ from 0.45 to 0.60
     - At μ
     - Worst error, 0 to 70 °C only
   * - modulo 6
     - 0.165 °C
     - 0.50027
     - 0.165 °C
   * - barrel
     - 0.159 °C
     - 0.58313
     - 0.101 °C
   * - dem_mode
     - 0.0017 °C
     - 0.57148
     - 0.0017 °C
   * - shuffled (the default)
     - 0.030 °C
     - 0.59959
     - 0.027 °C

The barrel order does not remove the lock, it moves it. Near μ = 7/12 the number of ΔVBE transfers in a 36-cycle
barrel period is 15, not a multiple of six, and μ = 7/12 reads 70.7 °C through the committed fit, at the top of
the range. Its worst μ of 0.58313 reads 70.57 °C and falls just outside the last column. One-off runs with seeds
2 to 5 gave 0.09 °C to 0.51 °C for barrel order and at most 0.003 °C for dem_mode.

The shuffled order (design review C9) still steps every clock and visits every unit once in each group of six
cycles, but an LFSR picks where each group starts and which way it runs, so no pattern of the bitstream meets the
same units group after group. What is left is a random walk over the 682 groups, which is why its error is about
five times below barrel order here and has no sharp peak. dem_mode stays lowest, because it shapes the unit errors
rather than scrambling them. The loop has no leak, so it shows no dead zone at μ = ½, and its σ = 0.5 % is about
twice the core's 0.26 %.

Controller
----------

The logic bench (``make logic``, ``alstherm/logic_bench.py``) runs alstherm_ctrl with the real-number model of the
macro in Icarus, once in the shuffled order and once in barrel order through BARREL_ORDER. rst_n is low from time
zero and held across two clock edges, because Icarus leaves the outputs unknown when reset is released before the
first edge. From then on every unknown output of the controller, and of dv, counts as a failure. In the middle of
every cycle the bench checks run, int_rst, done, the count against the cycles with dv low so far, and the pointer
against the order's reference. The rules that every rotating order keeps (each unit once in a group of six, never
the same unit twice in a row) are checked apart from the reference. The cases are:

- n_rot of 0, 1, 16, 682, 683 and 1023, and in dem_mode 0, 1, 16 and 682,
- a start raised for one cycle while busy, one raised while busy and left high, and one held high through a whole
  conversion, none of which may start another conversion,
- conversions back to back after done,
- rst_n asserted in idle, in the reset cycle, while converting in either mode, and in done with and without
  bad_length.

On commit 27a0af6 it made 111302 checks with no failure. On a copy with the planted fault fault_pointer_skip it
reported 5301 failures, all in the shuffled order, because the patch leaves barrel order alone.

The stock OpenROAD flow (``make flow``, ``flow/run_flow.py``) places and routes the controller on sky130hd with
the slow (ss, 100 °C, 1.60 V) and the fast (ff, −40 °C, 1.95 V) Liberty, which bracket the product's 1.62 to
1.98 V and 0 to 70 °C, and with 5 % derates on cells and nets, early and late. The clock is the product's 50 kHz.
The tight budgets come from the macro. run, int_rst and sel_in must settle 3 ns after the rising edge, the
latest drive that any testbench applies, because phase_gen's delay to φ1 is shorter at the fast corners than
at typical and a run that falls inside φ1 corrupts the residue. dv is taken to arrive up to 2 µs after the
rising edge. Port budgets count from the mean clock arrival at the registers, so the
flow repairs timing once the tree is built and the SDC is read again.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Routed
   * - Worst setup slack, both corners
     - at least 0 ns
     - 0.529 ns (sel_in[0], slow corner)
   * - Worst hold slack, both corners
     - at least 0 ns
     - 0.090 ns
   * - Detailed-routing DRC and antenna violations
     - 0
     - 0

The figures come from the flow item of the clean-clone run of ``.ci/run`` on commit 94f633c, and a hand run of
``signoff sim signoff/alstherm_dem.toml flow`` on the same flow files gave the same figures in 4.4 minutes on one
thread. On the slow corner sel_in[0] reaches its output pin 2.81 ns after clk reaches the controller's clock
pin, 0.74 ns of it in the output buffer. The core utilisation is 20 %. In a hand run of ``flow/run_flow.py`` at 30 %,
with the earlier 8 ns budget on run and int_rst, detailed routing started from 141 violations and took 6.5
minutes of a 9.8-minute flow.

Once ``make test`` ran its four parts under ``make -j4 -O``, the flow stopped in the clean-clone run of commit
b3ff5f5 with "No rule to make target ... 2_1_floorplan.sdc": the flow's make inherited MAKEFLAGS, with the
jobserver of the make above it, and the flow's makefile is not safe in parallel. ``flow/run_flow.py`` now starts
the flow's make without make's variables (MAKEFLAGS, MFLAGS, MAKELEVEL and MAKEOVERRIDES).

Real-number model
-----------------

``model/alstherm_afe_model.sv`` models alstherm_afe cycle for cycle and runs with the controller in Icarus. It
follows phase_gen's edges about 10 ns after the clock's: at a rising edge with run high, φ1 begins and the
comparator decides on the charge of C_int, and at the falling edge the capacitors sample and the one that dv
chose transfers. The sel latches pass sel_in in φ1 and while run is low, the dv latch is held low until the first
int_rst, and C_int is shorted while int_rst is high, so the controller gives the same count as on transistors (49
of 96 at tt, 25 °C, in a hand run from tt parameters, as in the whole-circuit run). vint is in volts. It sits at vcm plus the OTA's offset in φ1 and
during the reset, and moves by the charge over C_int in φ2, so the residue is read as on the macro.

The charge of a cycle is that of the two bottom plates, ``−Cdv·(bottom − e1) − Cbe·(bottom − e5)``, and the OTA's
finite gain A divides the new charge by ``1 + (Cdv + Cbe + Csn)/(C_int·(1 + A))``, a leak toward vcm. Each
cycle also adds the charge q that the transistors leave beyond the ideal transfer, so that

``Q[n+1] = (Q[n] + ΔQ[n] + q[n]) / (1 + (Cdv + Cbe + Csn)/(C_int·(1 + A)))``

where q[n] is q_after_dvbe when transfer n − 1 was a ΔVBE transfer, q_after_vbe when it was a VBE transfer, and
q_first in the first counted cycle, which also holds the reset switch's release (Agreement). The emitters
come from the unit currents, ``VBE = n·VT·ln(I·β/(β + 1)/IS)``, with each unit current the bias current
``(ΔVBE_b + Vos)/Rb·(β_b + 1)/β_b`` times the mirror ratio and the unit's own error. The rotation is whatever
sel_in holds, so the model does not depend on the controller's order.

``alstherm/model_params.py`` makes the parameters file inside a command bench, from block runs at the corner
and temperature with ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``, so the drawn core is simulated extracted:

.. list-table::
   :header-rows: 1

   * - Parameters
     - Block run
   * - unit currents, e1 and e5 of the six phases, vcm
     - operating points of the bias and core as in the error and ratio benches (guesses per corner, no
       stepping, v(vdd) and the bias checked)
   * - β of Q1 and Q5, emission coefficient
     - single units beside the core fed a quarter of i(out1) and of i(out5)
   * - ΔVBE_b, Rb, β_b, the bias OTA's offset
     - the same operating points. The bias relation must give Q_b1's current within 1 %.
   * - IS of Q1 and Q5
     - fitted so that the model's emitters land on the six phases', within 5 µV (under 0.0001 µV in the runs)
   * - Cdv, Cbe, C_int, the rest on the summing node
     - the capacitors of sc_integrator, sorted by their nets and valued by ngspice at the corner
   * - OTA gain and offset
     - operating points of the integrator in φ1 and in φ2 with vint moved ±0.1 V by a 1 GΩ path
   * - comparator offset
     - the comparator alone, inp bisected to where it tips, in 40 ns transients of 20 ps steps (with 2 ns steps
       the decisions near the offset came out at random)
   * - noise
     - .noise of the bias and core, and of the integrator in φ1 and φ2
   * - q_after_dvbe, q_after_vbe, q_first
     - a 12-cycle transient of the analog top without its controller, with the clock, run, int_rst and sel_in
       driven through 1 kΩ as the controller drives them (Agreement)

ngspice has no periodic noise analysis, so the noise is an estimate from .noise, applied in the model as seeded
random numbers each cycle. VBE and ΔVBE (taken as e5 − e1, so that the bias's noise on both emitters does not
count twice) are weighted by the sinc of a 4092-cycle average from 1 Hz up, with the noise above half the clock
aliased, and turned into white per-cycle figures that give the same average. The summing node's noise is
taken as the change from the sampling edge to the end of φ2, from the spectra of both phases, so CDS removes
what is slow. kT/C of the transferring capacitor is added on top, although the switches' noise is already in
the summing node's spectrum. res_xhigh_po is silent in .noise (its body is a behavioural resistor), so the
noise decks place beside each Rb segment and Rβ a resistor of its value and a VCCS of minus its conductance.
A deck of one res_high_po checks that the kit's linear poly resistor makes 4kTR.

The resolution bench (``python3 -m alstherm.resolution``) converts 4092 cycles once without noise and with
seeds 1 to 60. resolution_c is the rms of the reading from the count alone against the noise-free reading from
count and residue, so quantisation counts, and resolution_residue_c is the same from count and residue. The
figures of ``signoff sim signoff/alstherm_dem.toml resolution --corner X`` on commit 09015f8, before the vcm
filter (next section), were:

.. list-table::
   :header-rows: 1

   * - Corner
     - resolution_c
     - resolution_residue_c
     - Summing node, ΔVBE, VBE (per cycle)
     - OTA gain
   * - tt, 25 °C
     - 0.0916 °C
     - 0.0784 °C
     - 566, 623, 569 µV
     - 83.4 dB
   * - slow_cold, 0 °C
     - 0.1009 °C, missed
     - 0.0852 °C
     - 547, 631, 562 µV
     - 82.4 dB
   * - fast_hot, 70 °C
     - 0.0904 °C
     - 0.0884 °C
     - 686, 599, 565 µV
     - 83.9 dB

The same bench with 30 seeds on commit 8f42326 gave 0.0922, 0.0931 and 0.0890 °C, so the slow_cold figure sits
on the limit within the spread of the seeds. At slow_cold, with the model's noise terms turned on one at a time
(hand runs of its parameters file), count and residue read 0.0064 °C with kT/C alone, 0.071 °C with the
summing node's noise and 0.052 °C with ΔVBE's, and the count alone reads 0.071 °C with kT/C alone, which is the
quantisation at that temperature. The summing node's noise is the bias's on vcm (about 2 µV/√Hz at 20 kHz at
tt, mostly the tap-lift resistors R_L and Q_b1 multiplied by Rvcm/Rb), which reaches the summing node in both
phases and which CDS only removes below about 16 kHz. ΔVBE's is the flicker noise of Q1's units, which the
rotation does not move. The plan's 0.05 °C counted kT/C and the OTA alone.

Every capacitor of sc_integrator is a square MIM unit whose side follows from one ``cu`` of 100 fF, so the
units are written once. The side is 6.91 µm (99.7 fF at tt) against the 6.92 µm drawn before. The planted fault
``fault_capacitor_prefix`` writes cu as 100a, and every unit shrinks a thousandfold while the 10 fF of wiring
on the summing node stays. With the fault the model read 0.831, 0.469 and 2.08 °C at tt, slow_cold and
fast_hot (30 seeds, a scratch copy of commit 8f42326 with the patch), more than twice the limit at every
corner.

vcm filter
----------

The resolution row missed at slow_cold by 0.0009 °C, and the summing node's noise was its largest term. Most of
that noise came from vcm. vcm is the unit current through the 1.44 MΩ res_high_po above the nbias diode, so the
current noise of the PTAT loop reaches vcm multiplied by about 5.6, and the 2 pF on vcm leaves it flat up to
about 55 kHz. Any change of the OTA's reference between the end of φ1 and the end of φ2, 10 µs apart, puts
(Cdv + Cbe + Csn)·Δvcm into C_int.

The OTA now takes vcm through vcm_filter, which ``spice/sc_integrator.sp`` defines and alstherm_afe places once:
2.9 MΩ of res_high_po and a 9.4 pF MOS capacitor (nfet_01v8, two of 40/16, inverted at 0.8 V), a time constant
of 25 µs at fast_hot to 29 µs at slow_cold. An lvt switch shorts the resistor while g_rst is high, so the
filtered reference follows vcm during power-up and the reset cycle and does not drift into the first cycles of
a conversion. The resistor is a res_high_po so that its own noise shows in .noise. By estimate it adds about
15 µV to the per-cycle figure, 2kT/C·(1 − e^(−T/τ)) with T = 10 µs.

A few things about the filter are worth knowing:

* Its load on vcm is part of the bias loop, because the bias OTA's output sink mirrors nbias, whose current
  comes through the vcm resistor. With a filter inside each of the stability bench's three integrator copies,
  the bias loop's phase margin at tt read 82.9° to 85.1°, against 77.9° to 80.4° with one filter and 71.0° to
  74.0° with none. alstherm_afe, the stability bench and the model's integrator deck therefore place one filter,
  which feeds every integrator copy, and ``tests/test_vcm_filter.py`` checks that.
* At power-up the switch is closed, so vcm carries the filter's 9.4 pF besides its own 2 pF. The startup bench
  had neither and now carries both. The unit current came within 1 % of its final value at 138.5 µs at tt and
  0 °C (69 µs without the load), and at 174.5 µs at slow_cold and 0 °C, against the row's 500 µs.
* When g_rst falls, the switch's gate pulls vcm down by about 110 µV, which vcm recovers within a few
  microseconds, and the filtered node then moves by about 30 µV over the first 100 µs of the conversion (hand
  run of the conversion deck at tt with both nodes saved). That is about 0.002 °C in a 96-cycle reading.
* The switch leaves on the capacitor the noise that vcm has when it opens, and that sample decays through the
  first cycles. We estimate 0.001 °C rms in a 4092-cycle reading, and the model leaves it out.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Attempt on the resolution
     - Figures
     - Run
   * - 1. The filter inside sc_integrator, so that every integrator copy in a bench carried its own
     - resolution_c 0.0750, 0.0809 and 0.0631 °C at tt, slow_cold and fast_hot (summing node 302, 383 and
       314 µV a cycle). At tt the bias loop had 82.9° to 85.1° from three filters on vcm, the integrator
       100.4° to 100.9°, the conversion error was −0.153 °C and the start-up error 0 %.
     - ``signoff sim signoff/alstherm_dem.toml BENCH --corner X`` on commit c465a39
   * - 2. The same filter as its own subcircuit, one on vcm in every deck, and the startup bench with the
       modulator's load on vcm
     - Met at every corner, and kept (table below).
     - the same commands on commit b5a76f4

.. list-table::
   :header-rows: 1

   * - Figure of attempt 2
     - tt
     - slow_cold
     - fast_hot
   * - resolution_c
     - 0.0750 °C
     - 0.0758 °C
     - 0.0652 °C
   * - resolution_residue_c
     - 0.0586 °C
     - 0.0634 °C
     - 0.0547 °C
   * - Summing node, per cycle
     - 306 µV
     - 386 µV
     - 320 µV
   * - Bias loop phase margin, 0 and 70 °C
     - 77.9° to 80.4°
     - 78.9° to 81.9°
     - 76.3° to 78.4°
   * - Integrator phase margin, 0 and 70 °C
     - 100.4° to 100.9°
     - 104.5° to 105.1°
     - 95.8° to 96.2°
   * - Start-up error at 500 µs
     - 0 %
     - 0 %
     - not run
   * - Conversion error, 96 cycles, no mismatch
     - −0.153 °C
     - −0.228 °C
     - −0.236 °C
   * - Supply shift
     - 0.079 °C
     - not run
     - not run

The same commands on the parent commit 5b2df34, on the same machine, gave a conversion error of −0.142 °C at
tt, 71.0° to 74.0° in the bias loop, 100.5° to 101.1° in the integrator and a supply shift of 0.082 °C. The
conversion error at tt moved by −0.011 °C, of which the hand run above puts about 0.002 °C on the filter's
settling. The rest was not traced. At slow_cold and fast_hot the conversion error is within 0.002 °C of the
clean-clone run of commit e6da0e2. At the crossed corners the start-up error was 0 to 0.0007 % at ff_rc_high,
and at ss_rc_low the integrator had 94.1° and the bias loop 75.0° to 77.4°. The 96-cycle conversion at tt
took 170 s of CPU (``/usr/bin/time`` around
``signoff sim signoff/alstherm_dem.toml conversion --corner tt --samples 0``, with other simulations on the
machine). With the filter, the planted fault ``fault_capacitor_prefix`` read 0.433 °C at slow_cold (60 seeds,
a scratch copy of commit b5a76f4 with the patch), still more than twice the limit. tt and fast_hot were not
run with the fault.

The estimate of the summing node's noise errs high. What remains of it is mostly the OTA's own noise, sampled
at the end of φ1, and the noise of the bottom-plate switches. The switches' noise reaches sn above the OTA's
bandwidth, where sn follows the bottom plates through Cdv and no charge moves, so v(sn) counts it even though
kT/C is added on top. In a hand copy of the integrator deck at slow_cold, the charge on the summing node taken
as (Cdv·(sn − bdv) + Cbe·(sn − bbe) + Csn·sn)/(Cdv + Cbe + Csn) gave 438 µV a cycle without the filter and
200 µV with it, against 547 and 385 µV from v(sn). Above 2 MHz most of sn's noise came from Cdv's switch to e1.
The bench keeps v(sn). ΔVBE's 631 µV a cycle at slow_cold is the flicker noise of pnp_quad's PNPs (598 µV of it
in a .noise run that kept each device's share, against 97 µV from the unit sources), and it was left as it is
because the row is met without touching the drawn core.

Agreement
---------

The agreement bench (``python3 -m alstherm.agreement``) converts 96 cycles twice at the corner and temperature.
The transistor run is the conversion bench's deck composed on signoff's header and netlist, so the controller
runs in d_cosim and the drawn core is extracted. The model run is the controller and the model in Icarus, with
the noise off and the parameters from block runs at the same corner and temperature. agreement_c is the model's
reading less the transistors', both from count and residue with the nominal capacitor ratios.

Without a charge term the model read up to 0.42 °C above the transistors (attempt 0 below). We read the
whole-circuit waveforms cycle by cycle as the model would, taking C_int's charge at the end of each φ2 less the
ideal transfer of the model's own emitters for that cycle's unit and decision. At tt and 0 °C (the agreement
bench's waveforms on commit 175f248) the charge left over was 59 aC a cycle after a ΔVBE transfer and −8 aC after a
VBE transfer, whatever the cycle's own transfer, and −122 aC in the first counted cycle. Fitted against vint it
moved by −56 aC/V, within the spread of 12 aC.

A short transient of the analog top without its controller (``alstherm/transfer_charge.py``) shows the same
charges. The bias, core and modulator start from an operating point with the starting guesses, and the bench
drives the clock, run, int_rst and sel_in through 1 kΩ as the controller does, with the reset cycle first and
the counted cycles in the controller's order. The comparator makes the decisions. C_int's charge is read as
C_int·(vint − ci) at the end of each φ2, which is the model's charge Q for any OTA gain, and a cycle's leftover is
``Q[n+1]·(1 + leak) − Q[n] − ΔQ[n]``. The split by the previous transfer follows the integration's tolerance,
while the mean hardly moves (tt, 25 °C, hand runs of the block deck of commit a623ddb with the settings named):

.. list-table::
   :header-rows: 1

   * - Integration
     - After a ΔVBE transfer
     - After a VBE transfer
     - Mean of the counted cycles after the first
     - CPU
   * - reltol 1e-3, as in the conversion bench
     - 67 aC
     - −11 aC
     - 25 aC
     - 30 s, 14 cycles
   * - reltol 1e-4
     - 37 aC
     - 20 aC
     - 28 aC
     - 83 s, 14 cycles
   * - reltol 1e-5, trtol 1, chgtol 1e-17, 50 ns step cap
     - 28 to 33 aC in every cycle
     -
     - 30.5 aC
     - 777 s, 14 cycles

The split is therefore the integration's, and the mean is the circuit's. At tt and 70 °C the tight run gave 34 to
38 aC in every cycle (mean 36 aC), the block run at reltol 1e-4 45 and 23 aC, and at reltol 1e-3 both the block
run (mean 57 aC) and the whole circuit (mean 62 aC) carry about 25 aC a cycle that the tight run does not.

Changes to a scratch copy of the block deck (tt, 25 °C, reltol 1e-4, 8 counted cycles) show where the mean comes
from:

.. list-table::
   :header-rows: 1

   * - Change
     - Mean leftover a cycle
   * - none
     - 30.7 aC
   * - fb 0.42 µm, as wide as u
     - 49.7 aC
   * - fb 0.475 µm
     - 15.3 aC
   * - the comparator's input on a copy of ci
     - 27.5 aC
   * - a 25 kHz clock
     - 81.5 aC
   * - ``option gmin=1e-15``
     - −19.3 aC

Between the sampling edge and the end of φ2 the summing node and the bottom plates move by a few microvolts, which
accounts for 2 to 3 aC of the mean. The part that grows with the clock period is a current into the summing node.
With run low after three cycles, which holds the residue, C_int's charge rose by 3.3 aC/µs with every node still to
1 µV, by 2.5 aC/µs with the reset switch taken out, and by 0.004 aC/µs with gmin at 1e-15 S. ngspice places gmin
(1e-12 S by default) across every junction of the MOS models, and four junctions at about 0.82 V sit on the summing
node and ci (u, both sides of fb, and rst), so 4 × 0.82 V × 1 pS = 3.3 pA in φ2 and half of it on ci alone in φ1,
about 50 aC a cycle. The kit's own junction current there is 0.30 pA at tt and 70 °C (the same hold with gmin at
1e-15 S, against 3.66 pA with the default). The rest of the mean, about −20 aC, is the top-plate switches'
injection, which fb's width moves by about −0.6 aC/nm, and the first cycle's −146 aC also holds the reset switch's
release. The conversion rows' error of −0.14 to −0.24 °C is therefore mostly gmin. With gmin at 1e-15 S the block
run's −19 aC a cycle would read about +0.09 °C at tt and 25 °C, at 640 °C per unit of μ. We keep ngspice's default
in the block run, as in the conversion bench, so that the model follows the transistor runs.

The model takes its three charges from a 12-cycle block run at the corner and temperature at reltol 1e-4, which
costs about 40 s of CPU. q_after_dvbe and q_after_vbe are the means over the counted cycles after the first,
grouped by the decision before, and q_first is the first cycle's. The parameters file carries them as
charge_after_dvbe_coulomb, charge_after_vbe_coulomb and charge_first_coulomb. In the runs of attempt 2 below,
q_after_dvbe grows with temperature and is largest at slow_cold, q_after_vbe hardly moves, and q_first differs most
between the corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - q_after_dvbe at 0, 25 and 70 °C
     - q_after_vbe
     - q_first
   * - tt
     - 35, 37, 46 aC
     - 22, 21, 23 aC
     - −148, −146, −135 aC
   * - slow_cold
     - 43, 43, 56 aC
     - 22, 21, 22 aC
     - −79, −80, −67 aC
   * - fast_hot
     - 26, 28, 32 aC
     - 22, 22, 28 aC
     - −217, −216, −207 aC

A kind that fewer than three cycles follow takes the mean of them all, with a note, because the split is mostly the
integration's. That happens under the planted fault fault_capacitor_prefix, whose modulator makes ΔVBE transfers
only, and the faulted model then read 0.776, 0.462 and 1.919 °C at tt, slow_cold and fast_hot (``signoff sim
signoff/alstherm_dem.toml resolution --corner X`` on a scratch copy of commit 053277e with the patch), more than
twice the limit at every corner as before. On the same commit without the fault the resolution bench read 0.0864 °C
at tt, against 0.0916 °C without the charges (commit 09015f8). The resolution bench now lists phase_gen among its
cells, for the transient.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Attempt
     - tt, 0, 25 and 70 °C
     - slow_cold
     - fast_hot
     - Run
   * - 0. No charge term, barrel order
     - 0.132, 0.155, 0.294 °C
     - 0.273, 0.304, 0.424 °C, missed at 25 and 70 °C
     - 0.183, 0.056, 0.220 °C
     - ``signoff sim signoff/alstherm_dem.toml agreement --corner X`` on commit dab5d7c. The shuffled order on
       commit 175f248 gave 0.133, 0.165 and 0.291 °C at tt.
   * - 1. The charges from the block run
     - 0.003, 0.037, 0.145 °C
     - 0.138, 0.175, 0.271 °C
     - 0.066, −0.069, 0.072 °C
     - the same command on commit a623ddb
   * - 2. The whole circuit at reltol 1e-4 in the agreement bench
     - 0.006, 0.002, 0.003 °C
     - −0.005, 0.000, 0.000 °C
     - 0.006, 0.004, 0.003 °C
     - the same command on commit 961796d (slow_cold) and 04bdeb9 (tt and fast_hot), which differ in
       docstrings and error messages only

In attempt 1 every point was met, but most of what was left at 70 °C and at slow_cold was the transistor run's own
integration error. With the whole circuit at reltol 1e-4 the two readings agree within 0.007 °C everywhere. At tt
and 70 °C the whole circuit read 69.700 °C at reltol 1e-3 and 69.842 °C at 1e-4, against 69.845 °C for the model (a
hand run of the composed deck, 303 s of CPU, against 192 s at reltol 1e-3 in ``make cpu``). The conversion bench
keeps reltol 1e-3 for its own rows, and the agreement bench runs the same deck at 1e-4.

The clean-clone sign-off run of commit 018112f, the first with both the vcm filter and the transfer-charge block
run, gave agreement_c from −0.043 to 0.0002 °C at eight of the nine points and resolution_c of 0.0867 °C at
slow_cold and 0.0495 °C at fast_hot. At tt and 25 °C the block run voided itself in both benches: the modulator
has no starting guesses, and on the way to its operating point ngspice's dynamic gmin stepping took res_xhigh_po
(xbias.xrb2) out of range and printed an error before true gmin stepping converged. With ``gminsteps=10`` in
that deck (spice3 gmin stepping, then source stepping) the run of commit 2f0d72d had values at every point, but
the operating point moved and agreement_c read −0.33 to −0.43 °C at six points, so the change was reverted.

The block run now has starting guesses for the modulator's nodes as well (``benches/modulator_guesses.inc``,
written by ``make guesses``): the analog top powers up for 1 ms from 0 V with the drives held as they are
before a conversion's first edge (clock and run low, int_rst and unit 0's sel_in high), at 0 to 70 °C in 10 °C
steps at each corner, and each of the 90 nodes outside the bias and core takes a quadratic in temperature
(worst residual 2.4, 4.2 and 1.7 mV at tt, slow_cold and fast_hot, from ``make guesses`` on the working tree of
commit cd70789 with this change). With them Newton finds the operating point at once, with no gmin stepping: none
of the 15 transfer-charge block runs of the clean-clone run of b92fa84 (the nine of the agreement bench, three of
the resolution bench and three under fault_capacitor_prefix) printed a gmin step. At tt and 25 °C a hand run of the block deck of the clean-clone run of 018112f
with these guesses gave the same waveforms as the run that had voided itself, to 0.1 µV on vint − ci in every
cycle, so the operating point that true gmin stepping found was the same one. ``signoff sim
signoff/alstherm_dem.toml resolution --corner tt`` then read 0.0709 °C, and the agreement bench read −0.0004,
−0.0024 and −0.0074 °C at tt, −0.0012, −0.0109 and −0.0428 °C at slow_cold and 0.0002, −0.0029 and −0.0020 °C at
fast_hot, at 0, 25 and 70 °C (``signoff sim`` runs of each corner on the working tree of commit cd70789 with this
change, before it was committed). The other eight points moved by at most 0.002 °C from the run of 018112f.

Top-plate switches
------------------

u and fb pass vcm with their body at vss, and rst joins ci to vint. A plain nfet_01v8 there is below threshold at
ss, 1.62 V, because of the body effect, so these three switches are nfet_01v8_lvt. Even so, at slow_cold and
0 °C u and fb run in weak inversion (overdrive −0.027 and −0.024 V in the stability bench), which the integrator's
phase margin (104.5° there) and the conversion error allow. Every other device is nfet_01v8 or pfet_01v8, sized
from the gm/ID tables.

Supply bench length
-------------------

The supply bench converts 24 cycles (n_rot = 4) at 1.62 V and again at 1.98 V in one transient, because d_cosim
on Icarus does not survive ``reset`` and a second ``tran``. The residue removes the quantisation of the short
conversion, and a supply-dependent charge error per cycle shows in μ the same way after 24 cycles as after 96.

CPU time of the whole-circuit conversion
----------------------------------------

The plan allows 4 CPU-minutes for the 96-cycle conversion of the whole circuit at tt, and 5 at most. The
rebuilt phase generator meets it (attempt 6). The attempts:

.. list-table::
   :header-rows: 1
   :widths: 30 40 30

   * - Attempt
     - What changed and the figure it gave
     - Run
   * - 1. Default method, 0.1 µs step
     - 200 µs (ten cycles) took 187 s of CPU, about 19 s a cycle, and the phase generator's latches flipped
       during φ2 in longer runs, so the bitstream could not be trusted.
     - hand run of the conversion deck with ``.tran 0.1u 200u``, ``time ngspice -b``
   * - 2. ``option bypass=1 klu``, 0.5 µs step
     - Matrix load time fell from 66 s to 46 s on a 130 µs window (about 30 % less load), with no change
       to the waveforms seen. Not adopted until a full conversion has been compared.
     - hand runs of the conversion deck, ``rusage all``
   * - 3. Phase generator with two regenerated delays in place of five slow ramps (146 MOS against 163)
     - The modulator block bench fell from 753 s to 111 s of CPU for 98 cycles with the default method, but the
       StrongARM and the latches still flipped in the simulator and μ was off by 3.2e-2. With the settings that
       avoid most flips it took 489 s and μ was off by 1.2e-3. Not adopted.
     - ``benches/modulator.sp`` variants, ``/usr/bin/time -f %U ngspice -b``
   * - Before: gear, trtol = 2, chgtol = 1e-16, 50 ns step cap
     - 330 µs (16.5 cycles) took 419 s of CPU alone, about 25 s a cycle, so about 40 CPU-minutes for a
       conversion. In the sign-off run, with six whole-circuit runs side by side on 8 cores, the supply bench's
       68 cycles had taken more than 45 CPU-minutes, so a conversion there costs about an hour.
     - hand run of the conversion deck with ``.tran 50n 330u``, ``/usr/bin/time -f %U ngspice -b``
   * - 4. ``set xtrtol=7``, ``option klu``
     - The trtol = 2 of the deck had no effect: with any XSPICE A device in the circuit ngspice lowers trtol
       to 1. With xtrtol = 7 and KLU the first 135 µs took 88 s of CPU against 213 s, with 3867 accepted time
       points against 10889, but the SR latch after the StrongARM flipped in the middle of a strobe and, with a
       1 µs step cap, the sel latches flipped too. Not adopted. KLU alone was kept.
     - hand runs of the conversion deck with ``.tran 50n 135u``, ``time ngspice -b``
   * - 5. Phase order without rail excursions, a 16 ns strobe, KLU, reltol = 1e-3 in the whole-circuit decks
     - 2246 s of CPU, 37 minutes, for the 96-cycle conversion at tt, with about 2100 time points a cycle. With
       five other whole-circuit runs beside it on 8 cores the same run took 2972 s, and the slow_cold and
       fast_hot conversions 2827 s and 2765 s. Missed.
     - ``/usr/bin/time signoff sim signoff/alstherm_dem.toml conversion --corner tt``, the same as ``make cpu``
   * - 6. Every phase edge on a clock edge, ``set xtrtol=7`` with no step cap, short bias chains, res_xhigh_po
       only in Rb and Rβ, power-up from 0 V in the deck
     - 143 s of CPU, 2.4 minutes, for the 96-cycle conversion at tt on the schematic core with the machine idle.
       Met.
     - ``make cpu``
   * - The same design with the drawn core extracted and fb at 0.45 µm
     - 192 s of CPU, 3.2 minutes, with the machine idle. Met.
     - ``make cpu`` on commit b714c4d

The first cut's time went into the edges, not into the 50 ns cap. A hand run of the first 260 µs had 92 accepted
time points per µs on average, with 100 to 220 points around each of the ten or so events of a cycle and only 20
per µs between them, and 2130 equations of which each load takes about 3 ms. The cost per cycle is therefore
set by the number of events, the BSIM4 devices and trtol = 1, which XSPICE imposes.

Duration of CI
--------------

CI is to take at most 30 minutes on 8 cores. The clean-clone run of commit 30eb52c, the first in which every row
had its figures, took 38 minutes (user time 200 minutes): pytest 3.6 minutes, the core 1, the crossed corners 4,
the front end's rows 27 and its faults 2.6, one after the other. Of the front end's 27 minutes the nine items of
the agreement bench took about 700 s each: the whole circuit at reltol 1e-4 (584 s) and then the model's block
runs (110 s). Signoff starts them after the rows listed before them, with eight at a time, so the ninth started at
949 s, when the first had ended, and ended the check at 1622 s with most cores idle. The attempts:

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - Attempt
     - What changed and the figure it gave
     - Run
   * - 1. ``option bypass=1`` in the agreement's whole circuit
     - 471 s of CPU against 608 s at tt and 25 °C, but the residue moved from 9.586 to 12.265 mV and the reading
       by −0.080 °C. Not adopted.
     - hand runs of the composed deck of the clean-clone run of 30eb52c, two at a time,
       ``/usr/bin/time ngspice -b``
   * - 2. reltol 3e-4 in the agreement's whole circuit
     - 424 s and 408 s of CPU at tt, 25 °C and slow_cold, 70 °C, 30 % less than at 1e-4, with the reading
       moved by −0.008 and −0.041 °C, which would double the worst agreement figure (−0.043 °C). Not adopted:
       the bench keeps the precision that attempt 2 of the Agreement section bought.
     - the same hand runs
   * - 3. pytest and the three sign-off runs side by side in ``make test`` (make -j4 -O), and each agreement item
       runs the model's block runs beside its whole circuit
     - 29 minutes 49 s (user time 187 minutes), but the flow stopped at once (OpenROAD flow), so its 8 minutes on
       one core are not in the figure. The other runs slowed each other: pytest took 6.5 minutes and the crossed
       corners 8, and the front end's agreement items started 8 minutes after its run began, against 4.4 alone.
     - clean-clone run of ``.ci/run`` on commit b3ff5f5
   * - 3, with the flow mended
     - 34 minutes 15 s (user time 210 minutes), SIGNOFF PASS on all three configurations. pytest took 6.7
       minutes and the crossed corners 8.4. The front end's agreement items started 8.6 minutes after the
       run began and took 11 to 12 minutes each, the ninth from 20 to 31 minutes, beside the flow (10 minutes).
     - clean-clone run of ``.ci/run`` on commit b92fa84
   * - The same, again
     - 32 minutes 49 s (user time 213 minutes), SIGNOFF PASS on all three configurations, every figure as in
       the run of b92fa84.
     - clean-clone run of ``.ci/run`` on commit 19497b5

The agreement bench alone holds about 90 minutes of CPU, nine whole circuits at reltol 1e-4 of about 10
minutes each, and signoff runs eight items at a time, so its ninth item starts only when one of the first eight
has ended: two whole circuits one after the other, about 20 minutes, after the rows before it and before the
faults. With the other runs beside it the front end's run takes 30 to 34 minutes. Of the attempts only reltol 3e-4
may bring CI under 30 minutes: its 30 % less CPU in the two hand runs would shorten those two whole circuits by
about 6 minutes, an estimate that no CI run has tested, and it would double the agreement bench's worst figure
from its own integration error. CI's duration stays on the pending list at 33 to 34 minutes. The clean-clone run
of commit 5a8a79e, which changed documents only, took 38 minutes with every figure unchanged, on a machine that
spent 234 user-minutes on the same work against 187 to 213 in the runs above. The clean-clone run of commit
94f633c took 17 minutes (1019 s) with every figure but the flow's slack unchanged, on the same benches, so the
difference is the machine's. Its CPU time was not recorded. The clean-clone run of 1190d07, which changed
documents only, took 17.8 minutes for 113 user-minutes (6775 s) with every figure the same. The item stays on the pending list because the work
itself, which took 33 to 38 minutes on the slower machines, has not been cut.
