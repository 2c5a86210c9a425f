Design review of the plan
=========================

Before any circuit was drawn, the plan was reviewed against the specification and the locked limits by working
concrete cases through it: headroom, range, stability and start-up at the worst corner, the controller's
sequences, and the CPU time of the longest run. Nine faults were found, each with a failing case. The table keeps
each one, the fix that the design carries, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - A pfet_01v8 of W/L = 4/8 needs VSG = 1.07 V at 100 nA (tt, 25 °C) and 1.12 V (ss, 0 °C). A pfet input
       pair, a pfet cascode at gm/ID 6 and a pfet steering switch all run out of headroom at 1.62 V.
     - serious
     - nfet input pairs in bias_ota and int_ota with both bias taps lifted by equal IR drops. nfet steering and
       sampling switches. pfets only as sources, mirrors and cascodes with their gates low, each cascode with its
       body at its source.
     - The stability bench prints the headroom devices' margins (``op_*`` lines) at every corner and at 0 and
       70 °C. The startup row runs at ss with 70 °C.
   * - R2
     - A modulo-6 rotation locks to the bitstream near μ = ½ (about 24 °C), so every ΔVBE transfer uses the same
       three units for the whole conversion.
     - serious
     - Barrel order in the controller (the starting unit advances each rotation), and dem_mode, which steps the
       pointer only after a ΔVBE transfer.
     - ``tests/test_rotation_order.py`` drives the controller's own pointer sequence from Icarus through a
       behavioural loop and prints the worst error of each order. It gates nothing. The figures are in the
       design notes.
   * - R3
     - The rising clock edge fires the comparator and steps sel while φ2 ends, so kickback and a sel step reach
       the sampling capacitors before they are off.
     - serious
     - The integrator now uses correlated double sampling with its summing node isolated in φ2. The strobe comes
       first, at the rising edge, for about 16 ns, while the feedback switch and the transfer switch are still
       closed, and φ2e opens 2.9 µs after the edge at tt (2.0 µs at fast_hot), once the kickback has settled.
       The comparator takes vcm through an RC, so its kickback stays off the integrator's reference. sel passes
       only during φ1 through latches.
     - conversion_tt and conversion rows. The conversion bench prints ``strobe_to_p2e_us`` (end of the strobe to
       φ2e opening) and ``sel_to_phi1_end_us`` (last sel change to the end of φ1).
   * - R4
     - dv changes on the edge that opens φ2, so part of a transfer goes uncounted.
     - serious
     - The decision is latched in phase_gen during φ1 and held through φ2. φ2's branch is chosen from that latch,
       and the controller counts the same bit at the next rising edge.
     - conversion rows. The conversion bench prints ``dv_to_phi2_us`` and checks ``count`` against the count of
       cycles with dv low. ``tests/test_ctrl.py`` checks the count against dv.
   * - R5
     - The start-up figure was judged against the end of its own run, so a dead bias scored 0 %.
     - serious
     - The reference is a DC operating point of the started bias, checked within 5 % against ΔVBE/Rb from its own
       node voltages. A current below half of it scores 100 %.
     - startup row. ``tests/test_startup_post.py`` runs the post script on a dead-bias waveform and a slow tail.
   * - R6
     - n_rot can overrun the 12-bit counters (n_rot = 700, n_rot = 0).
     - moderate
     - n_rot is latched at start and compared with a rotation counter. 1 to 682 are converted, any other value
       ends at once with bad_length and a zero count.
     - ``tests/test_ctrl.py`` cases 0, 1, 16, 682, 683 and 1023. The logic bench row is not built yet.
   * - R7
     - The int_ota output stack has no room at 1.62 V with gm/ID 6 devices.
     - moderate
     - Output sources and cascodes at gm/ID 10 to 12 with wide-swing cascode bias, vcm of about 0.8 V from the
       bias.
     - supply row. The stability bench prints the int_ota output devices' margins at every corner. It runs at
       the corners' own supplies, so ff with 1.62 V is not simulated.
   * - R8
     - With Cu at 1 fF the resolution row would still pass (0.075 °C against 0.1 °C).
     - moderate
     - The planted fault writes Cu as 100a, and is kept only once the faulted model shows more than twice the
       limit at every corner.
     - Not built yet: the model and its fault are on the pending list.
   * - R9
     - The error budget left out PNP and MIM mismatch, so the plain sum became 1.19 °C.
     - moderate
     - Q1 and Q5 are four units each, placed as cross-coupled quads in a ring of dummies. Eight units each if the
       samples leave less than 0.3 °C of margin.
     - trimmed_error row, 20 mismatch samples at every corner.

A second reading of the plan found one more case.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - S1
     - The trimmed error and the rotation-averaged ratio both bind on the extracted core, but the plan judges
       them on schematics and gives the drawn core one row of its own. The drawn cells also drop their estimated
       wire loads, so the whole-circuit runs would see no capacitance on e1, e5 and the sel lines, and slow
       settling or sel coupling into the emitters in the real layout could pass every row.
     - serious
     - When the core is drawn, the error and ratio benches run with their full limits on the extracted core,
       and the whole-circuit runs use the extracted core, or its extracted loads in the parent deck.
     - Not built yet: the drawn core and this rule are on the pending list.
