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
     - A modulo-6 rotation locks to the bitstream near μ = ½ (18.6 °C through the committed fit), so every ΔVBE
       transfer uses the same three units for the whole conversion.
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
     - The integrator uses correlated double sampling with its summing node isolated in φ2. Every phase edge
       follows a clock edge: at the rising edge fb opens, u closes and only then does the strobe fire, with the
       comparator reading C_int's plates, and the sampling edge comes 10 µs later at the falling edge. The strobe's
       charge on C_int's free plate returns when it falls, with fb closed, in the same cycle. sel passes only
       during φ1 through latches.
     - conversion_tt, conversion and conversion_mismatch rows. The conversion bench prints ``fb_to_strobe_ns``
       (fb opening to the strobe) and ``sel_to_phi1_end_us`` (last sel change to the end of φ1).
   * - R4
     - dv changes on the edge that opens φ2, so part of a transfer goes uncounted.
     - serious
     - The decision is latched in phase_gen during φ1 and held through φ2. φ2's branch is chosen from that latch,
       and the controller counts the same bit at the next rising edge.
     - conversion rows. The conversion bench prints ``dv_to_phi2_us`` and checks ``count`` against the count of
       cycles with dv low. ``tests/test_ctrl.py`` and the logic bench check the count against dv.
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
     - ``tests/test_ctrl.py`` and the logic_bench row, cases 0, 1, 16, 682, 683 and 1023.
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
     - fault_capacitor_prefix on the resolution row, run by signoff in CI. On a scratch copy of commit 053277e
       with the patch, with the vcm filter and the model's leftover charge, the faulted model read 0.776, 0.462
       and 1.919 °C at tt, slow_cold and fast_hot (design notes, Real-number model and Agreement). In the
       clean-clone run of commit 30eb52c signoff caught it, with 0.738, 0.452 and 1.747 °C.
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
     - The error and ratio benches run with their full limits on the extracted core, and the whole-circuit runs
       use it too: the models configuration names the layouts of unit_array and pnp_quad, and their schematics
       carry no estimated wire loads.
     - trimmed_error, dem_ratio, conversion and supply_shift on the extracted core. The configuration of the drawn
       core signs off its DRC, LVS and dem_ratio, and its planted faults.

A review of the first transistor cut
------------------------------------

The first cut at typical was read again with runs behind each finding: the netlists of every block, short
whole-circuit transients at tt and fast_hot, the controller's sequences in Icarus, a CPU profile of the whole
circuit, and the error and ratio benches at the corners and with other mismatch draws. C9 was found with a
behavioural loop and belongs to the model.

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - C1
     - The error bench had no value at slow_cold and fast_hot. The cells' ``.nodeset`` lines held tt, 1.8 V,
       25 °C voltages, Newton failed from them under mismatch, and the ``optran`` fallback left the supply at
       zero for every later point.
     - serious
     - No starting guess in any cell. The error, ratio, startup and stability benches include guesses per
       corner and temperature from power-up transients (``make guesses``), Newton runs with no stepping and no
       transient operating point, every bench checks v(vdd) against the supply it applied, and no bench sets
       ``.param vdd``. The whole-circuit decks power up from 0 V and need no guess.
     - trimmed_error and untrimmed_error at tt, slow_cold and fast_hot, 20 samples each.
   * - C2
     - The conversion figure compared the count with the node voltages of the same run, so a stuck pointer, a
       count that differs from the decisions or unsettled emitters passed.
     - serious
     - The conversion post script fails when the count differs from the cycles with dv low, when sel is not
       one-hot in a cycle, or when the pointer leaves the controller's order (shuffled, barrel or dem_mode),
       and prints the settling of e1 and e5 over the last microsecond before each sampling edge.
     - ``tests/test_conversion_post.py`` (a count that differs, a stuck pointer, two units on e1, each order
       against the others, settling in either order). The project row conversion_mismatch, three seeded samples at tt.
   * - C3
     - A 96-cycle whole-circuit conversion cost 37 to 51 CPU-minutes, nearly all of it in the phase generator's
       slow edges at trtol 1.
     - serious
     - Every phase edge now follows a clock edge, which is a breakpoint, through one short inverter chain, so
       ``set xtrtol=7`` holds with no step cap. The bias chains are short, and res_xhigh_po is left in Rb and Rβ
       only.
     - ``make cpu``, written in the design notes. The whole of CI.
   * - C4
     - u opened at vcm and fb at vint, so their injections cancelled at one vint only.
     - serious
     - fb joins the summing node to C_int's free plate, so u and fb both open with the summing node at vcm plus
       the offset. C_int hangs from vint.
     - conversion and conversion_tt at every corner, conversion_mismatch.
   * - C5
     - The supply bench drove the controller's outputs at the corner's supply, not at the one it applied.
     - moderate
     - The controller's bridges scale with v(vdd).
     - supply_shift at every corner.
   * - C6
     - The sel and dv latches powered up metastable, so e5 and vint sat far off before the first start.
     - moderate
     - The sel latches are transparent while run is low, the dv latch is reset until the first int_rst, and the
       controller holds int_rst high from reset to the first start.
     - The conversion post script fails when e1, e5 or vint before the start edge is off its running value.
   * - C7
     - Rβ cancels Q_b5's base current at 5·I_u in one unit, while core Q5 runs 1.25·I_u a unit.
     - moderate
     - The error bench prints beta_core and beta_bias. A density-matched bias moved the nominal trimmed error by
       at most 0.003 °C at every corner, so the bias PNPs stay single units (design notes).
     - beta_core and beta_bias in the error bench; trimmed_error at every corner.
   * - C8
     - The main job was silent for most of an hour and left 115 MB, the README had no pin tables, and its supply
       current line was contradicted at fast_hot.
     - minor
     - Pin tables and run times in the README, a progress line, only the needed nodes saved, and the supply
       current under 8 µA at every corner as a project row.
     - README. supply_current_corners.
   * - C9
     - Barrel order still locks to the bitstream near μ = 7/12, which reads 70.7 °C through the committed fit, at
       the top of the range. With the ratio bench's unit currents in the model it reads 0.27 °C off at 71.0 °C and
       0.24 °C off at 70.4 °C.
     - moderate
     - The default order is shuffled. It still steps every clock and visits every unit once in each group of six
       cycles, but an LFSR picks each group's start and direction, so it does not lock to the bitstream. In the
       model with the 30 samples of the ratio bench, its worst error against equal units is 0.050 °C from 0 to
       80 °C, against 0.094 °C from 0 to 70 °C and 0.274 °C up to 80 °C for barrel order, so it stays the default.
       Barrel order stays behind a module parameter, and dem_mode (0.020 °C) stays a mode because it does not
       step every clock.
     - ``make rotation-study``, outside CI: the model study (``alstherm/rotation_study.py``, figures in the design
       notes, Rotation order) and the behavioural loop (``tests/test_rotation_order.py``). Neither gates anything.
       ``tests/test_rotation_study.py`` checks the study's reader of the ratio logs and its mirror against the
       model. The logic_bench row checks the order cycle by cycle.

A review of the interface documents
-----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 22 8 30 36

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - I1
     - phase_gen's 10 ns before φ1, stated for every corner, holds at typical only. The README allowed a probe
       on e1 and e5.
     - moderate
     - Drives within 3 ns of the edge, budgeted in the flow. No current from e1 or e5.
     - flow_setup_slack
