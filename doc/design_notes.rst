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

This moved the strobe. It now comes first at the rising edge, while fb and the transfer switch are still closed,
so the OTA restores the summing node after the kickback, and φ2e (fb) opens about 0.5 µs after the strobe ends.
The conversion bench prints that wait as ``strobe_to_p2e_us``.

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
