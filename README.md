# alstherm_dem

alstherm_dem is a substrate-PNP temperature-to-digital front end for the body-temperature channel of a wearable
SoC on SKY130. In simulation it reads within ±1.0 °C from 0 to 70 °C after one PTAT trim at 25 °C, and draws under 8 µA from
1.62 to 1.98 V at every corner, with a 50 kHz clock from the system. A PTAT/R bias feeds a PNP pair through six
cascoded unit sources that rotate every clock, so the 1:5 current ratio averages to exactly 5 over each group of
six cycles. A first-order incremental switched-capacitor modulator digitises μ = α·ΔVBE/(VBE + α·ΔVBE), and a
small SystemVerilog controller resets the integrator, steps the rotation and counts the bitstream.

```
 clk 50 kHz --> alstherm_ctrl (SV) --> sel_in[5:0], int_rst, run, count[11:0], done
                   ^ dv                 |
  +-------------+  |     +--------------v--------------+       +--------------+
  | ptat_bias   | vbp    | unit_array (drawn)          | out1  | pnp_quad     |
  | PTAT/R, OTA +--vbpc->| 6 cascoded units, steering  +------>| (drawn)      |
  | start-up    |        | unit k -> out1 when sel[k]  | out5  | e1, e5       |
  +--+----------+        +-----------------------------+------>+--+-------+---+
     | nbias, vcm                                               | e1    | e5
  +--v----------------------------------------------------------v-------v---+
  | sc_integrator: Cdv = 16 Cu samples e1 then e5, Cbe = Cu samples e5 then  |
  | vss, CDS integrator around int_ota; StrongARM comparator on C_int;       |
  | phase_gen: every phase edge on a clock edge, sel and dv latches --- dv ->|
  +--------------------------------------------------------------------------+
```

## Pins

alstherm_afe is the analog macro. Every pin runs from the one supply, and its digital inputs swing from vss to vdd.

| Pin | Direction | Level | What it does |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog and phase-generator supply |
| vss | supply | 0 V | ground and substrate |
| clk | input | CMOS | 50 kHz conversion clock; the strobe fires at its rising edge, and its falling edge is the sampling edge |
| int_rst | input | CMOS | high shorts C_int, so vint returns to vcm |
| run | input | CMOS | high lets the phases run transfers; low freezes the integrator closed, holding the residue |
| sel_in[5:0] | input | CMOS, one-hot | unit source that feeds the small PNP in the next cycle; latched during φ1, transparent while run is low |
| dv | output | CMOS | the latched comparator decision: high means the last transfer was ΔVBE (vint was above vcm) |
| vint | output | about 0.6 to 1.0 V | integrator output, read at the end of a conversion as the residue |
| e1, e5 | output | 0.5 to 0.75 V | emitters of the small and the large PNP, brought out for test; no current may be drawn from them while converting, because any current shifts VBE and so the reading |

alstherm_ctrl is the synchronous controller, clocked on the rising edge of clk, with an asynchronous active-low reset.

| Pin | Direction | Width | What it does |
|---|---|---|---|
| clk | input | 1 | the same 50 kHz clock as the macro |
| rst_n | input | 1 | low returns to idle with run low and holds the integrator in reset until the first start |
| start | input | 1 | a rising edge of start (low at one rising clock edge, high at the next) starts a conversion; ignored while busy, and held high it runs one conversion only |
| n_rot | input | 10 | rotations to convert, latched at start; 1 to 682 gives 6·n_rot cycles (682 gives 4092) |
| dem_mode | input | 1 | high steps the pointer only after a ΔVBE transfer; low (the default) uses the shuffled order |
| dv | input | 1 | the macro's decision |
| sel_in | output | 6 | one-hot rotation pointer to the macro |
| int_rst | output | 1 | integrator reset, high in the first cycle of a conversion and from reset to the first start |
| run | output | 1 | high for the N + 1 cycles of a conversion |
| busy | output | 1 | equal to run |
| done | output | 1 | high from the end of a conversion until the next start |
| bad_length | output | 1 | with done, n_rot was 0 or above 682 and nothing was converted |
| count | output | 12 | VBE transfers (cycles with dv low) of the last conversion |

The pointer starts every conversion on unit 0. In the shuffled order it steps one unit up or down each clock,
so every group of six counted cycles visits each unit once. After each group it jumps 1 to 5 units up and takes a
new direction, both from an 11-bit LFSR (x¹¹ + x⁹ + 1) that every start restarts from 0x5A7. The order therefore
does not lock to the bitstream, no unit runs on two clocks in a row, and every conversion sees the same sequence.
The first 18 units are 0 1 2 3 4 5, 1 2 3 4 5 0, 1 2 3 4 5 0, and the first downward group is the sixth
(2 1 0 5 4 3). The module parameter BARREL_ORDER = 1 selects barrel order instead, in which each rotation starts one
unit further on, and dem_mode overrides both. Because start is taken on its rising edge, a start that rises while
busy is dropped, even if it is still high when the conversion ends.

## Results

The figures below come from the sign-off run of `bash .ci/run` on a clean clone of commit 94f633c (8 cores,
2026-12-21, 17 minutes): SIGNOFF PASS for the drawn core, for the crossed corners and for the front end, with both
planted faults of each caught. The runs of commits b92fa84 and 30eb52c, on the same circuits and benches, gave
the same figures for every row but the controller's slack. The datasheet (`doc/datasheet.rst`) gives every row at each corner from the same
run. unit_array and pnp_quad are drawn and every transistor bench simulates their extracted netlist, with the
capacitance of their wiring. Every other block is a schematic. Resolution and agreement come from the
real-number model with its parameters from block runs at the same corner.

| Row | Limit | Measured | Where |
|---|---|---|---|
| Error after the 25 °C trim, 0 to 70 °C | ±1.0 °C | −0.376 to 0.285 °C | tt, slow_cold and fast_hot, 20 mismatch samples each, extracted core |
| Error before the trim (reported) | none | −0.821 to 0.897 °C | the same runs |
| Rotation-averaged current ratio, mean ± 3σ | 5 ± 0.0025 | 5.0001 to 5.0002 | tt, 25 °C, 30 samples, extracted core |
| Static current ratio, one phase (reported) | none | 4.951 to 5.054 (mean ± 3σ) | tt, 25 °C, 30 samples |
| Bias current error 500 µs after the ramp to 1.62 V | at most 1 % | 0 % | every corner, 0 and 70 °C |
| Bias loop phase margin | at least 60° | 76.3° to 81.9° | every corner, 0 and 70 °C |
| Integrator phase margin | at least 60° | 95.8° to 105.1° | every corner, 0 and 70 °C |
| Reading change from 1.62 to 1.98 V | at most 0.2 °C | 0.023 to 0.089 °C | every corner, 25 °C, 24-cycle conversions |
| Supply current | at most 8 µA | 5.36 µA | tt, 1.8 V, 25 °C, mean over a 96-cycle conversion |
| Supply current at the other corners (project row) | at most 8 µA | 4.21 µA (slow_cold), 7.64 µA (fast_hot, 1.98 V, 70 °C) | 96-cycle conversions |
| 96-cycle conversion against its own node voltages | ±0.3 °C | −0.154 °C at tt, −0.237 to −0.154 °C over every corner | no mismatch |
| The same with mismatch (project row) | ±0.3 °C | −0.175 to 0.032 °C | tt, 3 samples |
| Resolution of a 4092-cycle reading from the count, model, noise estimated from .noise | at most 0.1 °C rms | 0.0709 °C (tt), 0.0867 °C (slow_cold), 0.0494 °C (fast_hot) | 60 seeds |
| Agreement of the model's 96-cycle reading with the transistors', count and residue | ±0.3 °C | −0.043 to 0.0002 °C | every corner at 0, 25 and 70 °C |
| Logic bench failures and unknown outputs | 0 | 0 | controller and model in Icarus, both orders and dem_mode |
| Controller's worst setup and hold slack, routed | at least 0 ns | 0.529 ns and 0.090 ns | slow and fast Liberty, 5 % derates, run, int_rst and sel_in within 3 ns of the rising edge |
| Controller's routing DRC and antenna violations | 0 | 0 | the same flow run |
| Crossed corners (project rows, `signoff/alstherm_crossed.toml`) | the same limits | every row met | ss with low res and cap at 1.62 V, ff with high res and cap at 1.98 V |
| Drawn core | DRC and LVS clean | unit_array 6337 µm², pnp_quad 1182 µm² | `signoff/alstherm_core.toml`, both planted faults caught |

Both planted faults of the front end were run and caught. fault_pointer_skip was caught by the logic bench, and
under fault_capacitor_prefix the model's resolution read 0.738, 0.452 and 1.747 °C at tt, slow_cold and fast_hot.

The corners are tt (1.8 V, 25 °C), slow_cold (ss, 1.62 V, 0 °C, high res and cap) and fast_hot (ff, 1.98 V,
70 °C, low res and cap), and the project adds ss_rc_low (ss, 1.62 V, 0 °C, low res and cap) and ff_rc_high (ff,
1.98 V, 70 °C, high res and cap), where an earlier design failed. The 0.3 °C stretch goal of the trimmed error is
missed at slow_cold (−0.376 °C, at two of the 900 points of the mismatch sweeps, 60 runs of 15 temperatures).

## Quick start

On a fresh machine of this kind (Debian with the SKY130 PDK under `$PDK_ROOT`, ngspice 45, Icarus Verilog 13,
Magic, Netgen, KLayout and the `signoff` command), run the main job, a 96-cycle conversion of the whole circuit at
typical and 25 °C, which prints a progress line every 24 cycles and then the count, the residue and the reading:

    make conversion

It took about 3.5 minutes (192 s of CPU in `make cpu` on an idle machine, commit b714c4d). `make cpu` was not
rerun after the vcm filter; a timed `signoff sim` of the same bench gave 170 s of CPU on a loaded machine
(commit b5a76f4). Then run the tests, pytest and the
whole sign-off of both configurations:

    bash .ci/run

`.ci/run` installs the Python and Debian packages it needs, builds the controller for ngspice's d_cosim and the
layout of the core, and calls `make test`, which runs pytest and the three sign-off runs side by side and prints
each one's output when it ends. It took 17 minutes on 8 cores for commit 94f633c, but 33 and 34 minutes for
commits 19497b5 and b92fa84 on machines that did the same work more slowly, and 38 minutes with the runs one
after the other (commit 30eb52c), most of it in the nine whole-circuit runs of the agreement bench. The slower
runs took more than the 30 minutes CI is allowed, so the miss stays listed in `signoff/pending`, with its
attempts in the design notes (Duration of CI).

## Sign-off

The project needs `signoff`, the sign-off command installed on these machines, which runs the benches at the
typical, slow-cold and fast-hot corners and holds every figure to the specification's locked limits. Two
configurations include them: `signoff/alstherm_dem.toml` (kind models) judges the whole front end, with the drawn
core extracted, and `signoff/alstherm_core.toml` (kind analog) judges the drawn core alone, its DRC, LVS and
rotation-averaged ratio, and the planted faults of the core. A third, `signoff/alstherm_crossed.toml`, runs the
same transistor benches at two crossed corners of the project's own (ss with low resistors and capacitors at
1.62 V and 0 °C, ff with high ones at 1.98 V and 70 °C) and holds them to the specification's limits.
`signoff/alstherm_blocks.toml` holds the cells and transistor benches that the front end's and the crossed
corners' configurations share. The last line of each run is the verdict, and only
SIGNOFF PASS is signed off. What is not met or not built yet is listed in `signoff/pending`, and CI prints that
list.

## Layout of the tree

| Folder | Contents |
|---|---|
| `spice/` | one SPICE subcircuit per block, with the reason for each size beside the device |
| `layout/` | the Magic script that draws unit_array and pnp_quad |
| `rtl/` | the controller and its d_cosim wrapper |
| `model/` | the real-number model of alstherm_afe and its conversion testbench |
| `flow/` | the OpenROAD flow script of the controller, with its design configuration and SDC |
| `benches/` | ngspice decks of the sign-off benches, their shared includes, the generated starting guesses and the start-up post script |
| `alstherm/` | gm/ID tables and sizing, the reading and its fit, the starting-guess generator, the benches' post scripts, and the model's parameters from block runs with the resolution and agreement benches |
| `tests/` | pytest, the controller testbenches, and `faults/` with the planted faults |
| `doc/` | datasheet, design review table, design notes, and the picture of the drawn core with its script |
| `signoff/` | the three configurations, their shared cells and benches, the copied limits and the pending list |

## Make targets

| Target | What it does |
|---|---|
| `make test` | pytest and `signoff run` on `signoff/alstherm_core.toml`, `signoff/alstherm_crossed.toml` and `signoff/alstherm_dem.toml`, side by side |
| `make conversion` | the whole-circuit conversion at typical, with a progress line every 24 cycles |
| `make layout` | the GDS of unit_array and pnp_quad, in `build/layout` |
| `make plot` | `doc/core_layout.png` from the GDS |
| `make datasheet` | the datasheet's table, worked example and plots from the sign-off run in `build/signoff` (`RUN=folder` for another) |
| `make fit` | A, B and α from the error bench at typical, written to `alstherm/data/fit_typical.json` |
| `make guesses` | the benches' starting guesses of the bias and core at each corner, written to `benches/guesses.inc` |
| `make gmid` | the gm/ID tables of nfet_01v8 and pfet_01v8 from the kit's models |
| `make rotation-study` | the rotation-order studies of the design review's findings R2 and C9, the behavioural loop and the model with the ratio bench's unit currents from 0 to 80 °C, in build/rotation (`JOBS=4` processes by default, about 10 minutes with 2) |
| `make logic` | the logic bench, the controller around the real-number model in Icarus, in build/logic |
| `make flow` | the stock OpenROAD flow on the controller, routed on sky130hd, in build/flow |
| `make cpu` | CPU time of the whole-circuit conversion at typical |
