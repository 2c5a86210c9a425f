Design notes
============

These notes keep each design failure met while the first transistor-level cut was built, with its cause and its
fix, and the attempts on every figure that still misses. Each figure names the command or run that gave it.

Integrator and phase order
--------------------------

The plan's integrator switched the sampling capacitors' top plates between vcm and the summing node. Its
offset and the top-plate switches' charge injection then land in every transfer as a constant charge, and a
constant 62 aC per cycle already moves μ by 4.7e-4 (0.3 °C). We changed the integrator to correlated double
sampling. The top plates of Cdv and Cbe stay on the summing node sn. In φ1 the switch u closes the OTA in unity
gain, so sn sits at vcm plus the offset while the bottom plates sample, and C_int floats. In φ2 the switch fb
closes the loop through C_int, sn returns to the same voltage, and only the selected bottom plate moves. The
capacitor that is not selected keeps its bottom plate driven through φ2, so no bottom plate floats when the state
is frozen. The injections of u (onto sn) and fb (onto ci) enter the integrated charge with opposite signs.

This moved the strobe. It now comes first at the rising edge, for about 16 ns, while fb and the transfer switch
are still closed, so the OTA restores vint after the kickback. φ2e (fb) opens 2.9 µs after the edge at tt (both
figures read from the tt conversion waveform of the clean-clone CI run), after a long delay that is starved on the rising edge only. Then φ2 opens, u closes (φ1e), and only then do the bottom
plates go back to their sampling nodes, so the OTA holds the summing node in unity gain while they move. At the
falling edge u opens first, which is the sampling edge, then the hold switch of the capacitor that transfers
opens and fb closes, and φ2 makes the transfer. The conversion bench prints the wait from the strobe to φ2e as
``strobe_to_p2e_us``.

The integrator's two sampling edges both refer to vcm, so nothing that disturbs vcm may land near them. The
comparator therefore takes its reference through about 1 MΩ and 0.2 pF (vcm_cmp), which keeps the kickback
off vcm, and phase_gen starves its delay ramps from its own diodes, so their edges do not couple into nbias,
which also biases int_ota.

Failures met
------------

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
       ptat_bias, bias_ota and the unit stacks got a ``.nodeset`` from a converged operating point at tt, 25 °C.
       With these, tt_mm seeds 1 to 12 converge without gmin stepping except seed 4. The error bench sweeps
       temperature as a DC sweep in each phase, so every point starts from its neighbour, and the error and ratio
       benches replace gmin and source stepping by a 1 ms power-up transient (``optran 1 0 0 1u 1m 100u``)
       where Newton fails. ``signoff sim signoff/alstherm_dem.toml error --corner tt`` then ran all 20
       samples, where it had voided 3 of 20 before, in 42 s of wall time on three cores.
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
     - The conversion decks cap the step at 50 ns with ``method=gear``. The phase generator is being rebuilt with
       regenerated edges.
   * - In the idle state before the first start, e5 sat at 0.02 V and vint at the rail (hand run of the
       conversion deck, 0 to 45 µs).
     - The dv latch is transparent only in φ1, so after power-up it holds whatever the operating point gave it,
       and the frozen end-of-φ2 state can then turn on Cbe's switch to vss and its hold switch to e5 together.
     - Not mended. Opening the dv latch while run is low was tried, but then dv fell at the end of every
       conversion, and the frozen φ2 turned a last ΔVBE transfer into a VBE transfer, so vint lost the residue
       (supply bench at tt, residues of 0.166 V and readings near −0.9 °C). The tt conversion run of the
       present design shows the same kind of idle state from the sel latches: before the first start e5 sat
       at 0.39 to 0.47 V, e1 at 0.65 V and vint at the rail, because the latches came up with several units on
       e1. The reset cycle restores both, so the counted cycles are not affected.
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
     - trtol stays at 1 and the step cap at 50 ns. The strobe is now about 16 ns long, so the StrongARM rests
       in precharge for all but a moment of each cycle.
   * - The error bench gave no value at slow_cold and fast_hot: every one of the 40 mismatch samples there
       reported a false operating point (sign-off run of this commit's parent).
     - Newton fails at those corners under mismatch, and the power-up transient that replaces gmin stepping
       (``optran``) leaves the circuit unpowered for the points that follow it, so e1 and e5 read zero.
     - Not mended yet. Newton fails at most sweep points under mismatch, even 0.01 °C from a converged point,
       while the nominal circuit converges directly at every point of every phase (hand runs of a slow_cold
       sample's deck with ``MC_MM_SWITCH`` at 1 and at 0). Without optran, gmin stepping ran fast_hot (3 samples,
       −0.07 to 0.11 °C), but at slow_cold it printed res_xhigh_po overflow errors
       (``9.5366e+201, 2 out of range for ^``), which void a run, and at one point it landed on a false state
       with vcm near −35 kV while ΔVBE and vbp looked right. The bench's check now includes vcm, so such a point
       is reported. At tt optran gives all 20 samples.
   * - integrator_pm was 49.1° at slow_cold, 0 °C (sign-off run), against 62.5° in the block run with an ideal
       bias.
     - The real bias gives less int_ota current at ss, 0 °C, and in φ2 with vint at 1.0 V the fb switch is
       just below threshold, so its resistance sets the second pole.
     - u and fb doubled, to 0.84 and 0.88 µm, then 71.3° at slow_cold, 0 °C
       (``signoff sim signoff/alstherm_dem.toml stability --corner slow_cold``). fb's width was set for the
       injection balance from hand runs of the first cycles with u at 0.84 µm: fb at 0.9, 1.0 and 1.1 µm gave
       −0.016, −0.077 and −0.14 fC a cycle against the ideal transfer, and 0.88 µm gave +0.005 fC after a VBE
       transfer and −0.012 fC after a ΔVBE transfer.
   * - The reading moved by 0.32 °C at tt and 0.53 °C at slow_cold from 1.62 V to 1.98 V (sign-off run,
       supply bench, 24-cycle conversions), against 0.2 °C. At fast_hot it moved by 0.12 °C.
     - The charge error per cycle of about 1 fC described above, of which the kickback and the coupling into
       vcm and nbias depend on the supply.
     - Mended by the same changes. The reading then moved by 0.015 °C at tt, 0.017 °C at slow_cold and
       0.0065 °C at fast_hot (clean-clone runs of ``.ci/run`` of commits 3778c3b and f13f590, SIGNOFF OPEN). An earlier
       ``signoff sim`` run at tt had given 0.037 °C.

Whole-circuit conversion
------------------------

The 96-cycle conversion of the whole circuit, with the controller in d_cosim, gave these figures
(``signoff sim signoff/alstherm_dem.toml conversion --corner X``, one corner at a time, and the same figures again
in the clean-clone run of ``.ci/run``). The conversion error
compares the reading from the count and the residue with the reading of the mean node voltages that the
capacitors sampled.

.. list-table::
   :header-rows: 1

   * - Corner
     - Count of 96
     - Reading
     - Conversion error
     - Supply current
     - Strobe to φ2e
   * - tt, 1.8 V, 25 °C
     - 49
     - 25.076 °C
     - +0.073 °C
     - 5.54 µA
     - 2.90 µs
   * - slow_cold, 1.62 V, 0 °C
     - 45
     - 0.157 °C
     - +0.024 °C
     - 4.31 µA
     - 4.02 µs
   * - fast_hot, 1.98 V, 70 °C
     - 56
     - 70.119 °C
     - +0.147 °C
     - 8.34 µA
     - 2.02 µs

At fast_hot the long delay gives the strobe's kickback only 2.0 µs before φ2e opens, against the 3 µs the plan
asks for, because the starve current rises with temperature. The row is met there, but the delay capacitor should
grow by half once the corners are closed. ``benches/modulator.sp``, the modulator's block bench, has not been
run since phase_gen changed, and its figures in the CPU table below belong to the old phase generator. The
supply current at fast_hot is above 8 µA. The locked row holds it at tt only, and the product summary's "under 8 µA from 1.62 to 1.98 V" is not met at 1.98 V and 70 °C.

Rotation order
--------------

``tests/test_rotation_order.py`` drives the controller's own pointer sequence, from Icarus, through a behavioural
first-order loop with six unit sources of σ = 0.5 % (seed 1), N = 4092, sweeping μ from 0.45 to 0.60 in steps of
2e-4 and then finely around each order's worst point. It gates nothing. The worst reading errors with 640 °C per
unit of μ were:

.. list-table::
   :header-rows: 1

   * - Order
     - Worst error, μ from 0.45 to 0.60
     - At μ
     - Worst error, 0 to 70 °C only
   * - modulo 6
     - 0.165 °C
     - 0.50027
     - 0.163 °C
   * - barrel (the default)
     - 0.159 °C
     - 0.58313
     - 0.089 °C
   * - dem_mode
     - 0.0017 °C
     -
     - 0.0017 °C

The barrel order does not remove the lock, it moves it. Near μ = 7/12 the number of ΔVBE transfers in a 36-cycle
barrel period is 15, not a multiple of six, and that point sits only about 7 °C above the range. One-off runs
with seeds 2 to 5 gave 0.09 °C to 0.51 °C for barrel order and at most 0.003 °C for dem_mode. The unit sources
here match far better than σ = 0.5 % (the ratio bench's static ratio has σ = 0.017 over 30 samples at tt, about
0.34 % per unit), but dem_mode is the order that removes the lock, and it should become the default once the
model can show the effect on the error row.

Top-plate switches
------------------

u, fb and rst pass vcm and vint (0.6 to 1.0 V) with their body at vss. A plain nfet_01v8 there is below threshold
at ss, 1.62 V, because of the body effect, so these three switches are nfet_01v8_lvt. Every other device is
nfet_01v8 or pfet_01v8, sized from the gm/ID tables.

Supply bench length
-------------------

The supply bench converts 24 cycles (n_rot = 4) at 1.62 V and again at 1.98 V in one transient, because d_cosim
on Icarus does not survive ``reset`` and a second ``tran``, and two 96-cycle conversions would cost about
80 CPU-minutes a corner. The residue removes the quantisation of the short conversion, and a supply-dependent
charge error per cycle shows in μ the same way after 24 cycles as after 96.

CPU time of the whole-circuit conversion
----------------------------------------

The plan allows 4 CPU-minutes for the 96-cycle conversion of the whole circuit at tt. It is not met. The
attempts:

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

Most of the time goes into the edges, not into the 50 ns cap. A hand run of the first 260 µs had 92 accepted
time points per µs on average, with 100 to 220 points around each of the ten or so events of a cycle and only 20
per µs between them, and 2130 equations of which each load takes about 3 ms. The cost per cycle is therefore
set by the number of events, the BSIM4 devices and trtol = 1, which XSPICE imposes.
