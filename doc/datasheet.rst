alstherm_dem datasheet
======================

alstherm_dem measures die temperature from 0 to 70 °C with a pair of substrate PNPs on SKY130. A PTAT/R bias
sets a unit current, and six equal cascoded unit sources feed the two PNPs, one unit to the small PNP (e1) and
five to the large one (e5). The unit that goes to e1 changes every clock cycle, so over each group of six cycles
every unit has fed e1 once and the 1:5 ratio averages to exactly 5, whatever the mismatch between the units. A
first-order incremental switched-capacitor modulator samples VBE of the large PNP and ΔVBE between the two, and
digitises

    μ = α·ΔVBE / (VBE + α·ΔVBE),  α = 16 (a ratio of MIM capacitors)

as the fraction of cycles in which it integrates VBE. A small synchronous controller resets the integrator,
steps the rotation and counts those cycles. The system turns the count into a temperature with three constants
that were fitted once at typical, and with one PTAT trim per part taken at 25 °C.

The IP has two parts. alstherm_afe is the analog macro (bias, bipolar core, modulator and phase generator), and
alstherm_ctrl is the SystemVerilog controller, which is synthesised with the rest of the SoC's logic.

Block diagram
-------------

::

    clk 50 kHz --> alstherm_ctrl --> sel_in[5:0], int_rst, run           count[11:0], done
                        ^ dv               |
    alstherm_afe        |                  v
    +-------------+     |     +-----------------------------+       +-------------+
    | ptat_bias   | vbp |     | unit_array                  | out1  | pnp_quad    |
    | PTAT/R, OTA +-----+---->| six cascoded unit sources,  +------>| Q1 (e1)     |
    | start-up    | vbpc|     | unit k to out1 when sel[k]  | out5  | Q5 (e5)     |
    +--+----------+     |     +-----------------------------+------>+--+------+---+
       | nbias, vcm     |                                              | e1   | e5
    +--v----------------+----------------------------------------------v------v---+
    | sc_integrator: Cdv = 16 Cu samples e1 then e5 (ΔVBE), Cbe = Cu samples e5   |
    | then vss (VBE), folded-cascode OTA with correlated double sampling, C_int   |
    | comparator: StrongARM latch on the two plates of C_int                      |
    | phase_gen: phases from both clock edges, sel and dv latches ----------> dv  |
    +-----------------------------------------------------------------------------+

Cu is a cap_mim_m3_1 unit of about 100 fF, Cdv is 16 Cu and C_int is 6 Cu. Q1 and Q5 are four pnp_05v5 units
each, placed as cross-coupled quads inside a ring of dummies.

Pins
----

Every pin of alstherm_afe belongs to the one supply, and its digital inputs swing from vss to vdd.

.. list-table:: alstherm_afe
   :header-rows: 1
   :widths: 12 10 16 62

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.62 to 1.98 V
     - Analog and phase-generator supply
   * - vss
     - supply
     - 0 V
     - Ground and substrate. The PNP collectors are the substrate.
   * - clk
     - input
     - CMOS
     - Conversion clock. The rising edge starts φ1 and the comparator decision, and the falling edge is the
       sampling edge that starts φ2.
   * - int_rst
     - input
     - CMOS
     - High shorts C_int, so vint returns to vcm
   * - run
     - input
     - CMOS
     - High lets the phases run transfers. Low leaves the integrator closed with no transfer, so vint holds its
       value.
   * - sel_in[5:0]
     - input
     - CMOS, one-hot
     - Unit source that feeds e1. The sel latches pass it during φ1 and hold it in φ2, and they are
       transparent while run is low.
   * - dv
     - output
     - CMOS
     - Latched comparator decision. High means vint was above vcm, so this cycle integrates ΔVBE.
   * - vint
     - output
     - analog, about 0.6 to 1.0 V
     - Integrator output, which holds the residue at the end of a conversion
   * - e1, e5
     - output
     - analog, 0.5 to 0.75 V
     - Emitters of the small and the large PNP, brought out for test

alstherm_ctrl is clocked on the rising edge of clk and has an asynchronous active-low reset. Every output comes
from a flip-flop.

.. list-table:: alstherm_ctrl
   :header-rows: 1
   :widths: 12 10 8 70

   * - Pin
     - Direction
     - Width
     - Function
   * - clk
     - input
     - 1
     - The same clock as the macro
   * - rst_n
     - input
     - 1
     - Low returns to idle with run low, and the integrator is then held in reset until the first start
   * - start
     - input
     - 1
     - High at a rising edge starts a conversion. It is ignored while busy.
   * - n_rot
     - input
     - 10
     - Rotations to convert, latched at start. 1 to 682 give 6·n_rot counted cycles (682 gives 4092).
   * - dem_mode
     - input
     - 1
     - Latched at start. High steps the pointer only after a ΔVBE cycle, low (the default) uses the shuffled order.
   * - dv
     - input
     - 1
     - The macro's decision
   * - sel_in
     - output
     - 6
     - One-hot rotation pointer to the macro
   * - int_rst
     - output
     - 1
     - Integrator reset, high in the first cycle of a conversion and from reset to the first start
   * - run
     - output
     - 1
     - High for the N + 1 cycles of a conversion
   * - busy
     - output
     - 1
     - Equal to run
   * - done
     - output
     - 1
     - High from the end of a conversion until the next start
   * - bad_length
     - output
     - 1
     - High with done when n_rot was 0 or above 682, in which case nothing was converted and count is 0
   * - count
     - output
     - 12
     - Cycles with dv low (VBE cycles) in the last conversion

sel_in, int_rst, run and dv connect the two parts directly, and both take the same clk.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - Parameter
     - Value
     - Note
   * - Supply
     - 1.62 to 1.98 V
     - One supply for the macro and its digital inputs
   * - Temperature
     - 0 to 70 °C
     - The fit and the error rows cover this range only
   * - Clock
     - 50 kHz, 50 % duty cycle
     - Each phase lasts half a period. No other frequency or duty cycle was simulated.
   * - Clock edges
     - 10 ns, through 1 kΩ
     - As driven in every testbench
   * - run, int_rst and sel_in after the rising clock edge
     - settled within 3 ns
     - From clk at half supply at the macro's pin. Every testbench drives them 2 to 3 ns after it.
   * - Supply ramp at power-up
     - 10 µs from 0 V
     - As in the start-up row
   * - Wait from the start of the supply ramp to the first start
     - at least 500 µs
     - The start-up row holds the bias current within 1 % by then at every corner
   * - Load on dv
     - one logic input
     - The testbenches drive the controller's input and nothing else
   * - Load on vint, e1 and e5
     - none
     - Simulated unloaded. Any current drawn from e1 or e5 shifts VBE and so the reading.

phase_gen's delay from the clock edge to φ1 shrinks at the fast corners, and a run that falls after φ1 has
begun corrupts the residue. The limit in the table is the latest drive that was simulated, so any clock skew
between the controller and the macro must fit inside it, and the controller's flow budgets the three outputs to
it. The controller reads dv at the next rising edge, about 20 µs after the decision, so dv has no
timing constraint of note.

From reset to the first start the controller holds int_rst high, so vint sits at vcm and the emitters at their
running values. The clock may run during the power-up wait.

Conversion sequence
-------------------

A conversion takes N + 1 clock cycles, where N = 6·n_rot. The first is the reset cycle and the other N are
counted. With n_rot = 682 that is 4093 cycles, 81.86 ms at 50 kHz, plus up to one cycle before start is seen.
The clock edges below are numbered from E0, the first rising edge at which start is high.

.. list-table::
   :header-rows: 1
   :widths: 18 41 41

   * - Edge
     - alstherm_ctrl
     - alstherm_afe
   * - E0
     - Latches n_rot and dem_mode, raises run and busy, keeps int_rst high, points sel_in at unit 0, clears
       count and lowers done.
     - Reset cycle. C_int is shorted, so the transfer of this cycle is lost. The comparator's two inputs are
       joined, and its small built-in offset decides.
   * - E1
     - Lowers int_rst.
     - Cycle 1, from an empty C_int
   * - E2 to EN
     - At each edge adds one to count if dv is low, then steps sel_in.
     - Cycles 2 to N
   * - E(N+1)
     - Counts the last decision, lowers run and busy, raises done. count is valid from here.
     - No φ1 begins. The integrator stays closed with no transfer, so vint holds the residue.

Each cycle has two phases, and every phase edge follows a clock edge.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Phase
     - What happens
   * - φ1, clk high
     - After phase_gen's delay from the rising edge, the feedback switch opens, the OTA closes in unity gain,
       and the comparator strobe fires. The comparator reads the charge on C_int, and dv takes its decision in
       a window of about 9 ns. Then the sel latches open, the new unit feeds e1, and Cdv and Cbe sample e1 and
       e5 for the rest of the phase.
   * - φ2, clk low
     - The falling edge opens the sampling switch and closes the feedback switch. If dv is high, Cdv moves from e1
       to e5 and vint falls by 16·Cu·ΔVBE/C_int (a ΔVBE cycle). If dv is low, Cbe moves from e5 to vss and vint
       rises by Cu·VBE/C_int (a VBE cycle).

The pointer starts every conversion on unit 0 and steps one unit up or down each clock, so each aligned group of
six counted cycles is a full rotation. After each group it jumps 1 to 5 units up and takes a new direction, both
from an 11-bit LFSR that every start restarts, so every conversion sees the same sequence and no unit runs on two
clocks in a row. A controller built with BARREL_ORDER = 1 uses barrel order instead, in which the unit on e1 in
counted cycle c (from 0) is (c + ⌊c/6⌋) mod 6. With dem_mode high the pointer steps only after a ΔVBE cycle.

After done, count stays valid and vint holds the residue until the next start. A start with n_rot outside 1 to
682 raises done and bad_length at the same edge and leaves count at 0.

Reading the temperature
-----------------------

Charge balance over the conversion gives μ from the count n, and more finely with the residue Δvint, which is
vint at the end less vint at the end of the reset cycle:

    μ = n/N − (C_int/Cu)·Δvint / (N·(VBE + 16·ΔVBE)),  C_int/Cu = 6

The product output is the count alone, μ = n/N, and the example below gives the size of one count of a
4092-cycle conversion. The residue is brought out for test and for short conversions, such as the 96-cycle
runs of the testbenches. Using it needs VBE + 16·ΔVBE, which is close to a bandgap voltage (the example gives
the testbench's value).

From μ we form X = VBE/ΔVBE with the capacitor ratio, and the temperature with the fit:

    X = 16·(1 − μ)/μ
    T = A·α / (α + X + ΔX) − B

A, B and the digital α were fitted once at typical on the error testbench's sweep of the extracted core
(``make fit``), and every corner and part shares them. ΔX is the part's PTAT trim. It is taken once, at a known
25 °C, as ΔX = X₂₅ − X, where X₂₅ is the typical X at 25 °C that the fit also holds, and it is stored with the
part. A part with no trim reads with ΔX = 0. ``alstherm/reading.py`` holds this arithmetic (``mu_from_count``,
``x_from_mu`` and ``Fit.reading``).

The tables below are written by ``make datasheet`` from a sign-off run. They take one conversion of the run
through every step.

.. include:: datasheet_example.rst

Performance
-----------

Every figure is simulated. None comes from silicon. The table holds every row of the specification and the
project's own rows, with its limit and its figures at each corner. The Source column says what was simulated:
transistors with unit_array and pnp_quad taken from their drawn and extracted layout and every other block as a
schematic, or the model. A row whose bench the run did not have is printed as not built in that run. The table,
its plots and their run are regenerated together by ``make datasheet`` (``make datasheet RUN=folder`` for a run
elsewhere), which fails when an input is missing or does not match the run's commit.

.. include:: datasheet_figures.rst

Layout
------

Only the bipolar core is drawn. unit_array and pnp_quad are laid out in Magic (``make layout``), their DRC and
LVS results are in the table above, and every testbench that contains them simulates their extracted netlist.
The other blocks of alstherm_afe exist as schematics only, so the macro has no layout, abstract or LEF yet.

.. figure:: core_layout.png

   unit_array (left) and pnp_quad (right) from ``make plot``.

Limitations
-----------

* The resolution row is judged on the real-number model, and its noise is an estimate from .noise, because
  ngspice has no periodic noise analysis.
* Barrel order locks to the bitstream near μ = 7/12, where the ΔVBE cycles of a 36-cycle barrel period fall on
  the units unevenly. The example table gives the reading there, 70.7 °C with the committed fit. The default
  shuffled order and dem_mode do not lock, and the design notes (Rotation order) compare the three orders in the
  model.
* Supply noise, clock jitter and substrate coupling from the SoC were not simulated.
* The fit was made at typical, and the trim is defined at 25 °C only.
