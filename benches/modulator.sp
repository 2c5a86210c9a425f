modulator block testbench: sc_integrator, comparator and phase_gen over one 96-cycle conversion
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/sc_integrator.sp
.include ../spice/comparator.sp
.include ../spice/phase_gen.sp
.param vdd=1.8

* supplies, one per block for the current figures
vddi vddi 0 {vdd}
vddc vddc 0 {vdd}
vddp vddp 0 {vdd}
vddb vddb 0 {vdd}

* bias: one unit into the nbias diode, vcm through 100 kOhm
ibias vddb nbias 160n
xnb nbias nbias 0 0 sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
vcms vcms 0 0.8
rcm vcms vcm 100k

* emitters with their source impedances
ve5 e5s 0 0.640
ve1 e1s 0 0.5986
re5 e5s e5 40k
re1 e1s e1 190k
ce5 e5 0 0.5p
ce1 e1 0 0.5p

* clock through 1 kOhm
vclk clks 0 pulse(0 {vdd} 1e-05 10n 10n 9.99e-06 2e-05)
rclk clks clk 1k

* controller outputs, 20 ns after each rising edge
vrun run 0 pwl(
+ 0 0 1.002e-05 0 1.0021e-05 {vdd} 0.00195002 {vdd} 0.001950021 0)
vint_rst int_rst 0 pwl(
+ 0 0 1.002e-05 0 1.0021e-05 {vdd} 3.002e-05 {vdd} 3.0021e-05 0)
vsel_in0 sel_in0 0 pwl(
+ 0 {vdd} 3.002e-05 {vdd} 3.0021e-05 0 0.00023002 0 0.000230021 {vdd} 0.00025002 {vdd}
+ 0.000250021 0 0.00033002 0 0.000330021 {vdd} 0.00035002 {vdd} 0.000350021 0 0.00043002 0
+ 0.000430021 {vdd} 0.00045002 {vdd} 0.000450021 0 0.00053002 0 0.000530021 {vdd} 0.00055002 {vdd}
+ 0.000550021 0 0.00063002 0 0.000630021 {vdd} 0.00065002 {vdd} 0.000650021 0 0.00073002 0
+ 0.000730021 {vdd} 0.00075002 {vdd} 0.000750021 0 0.00095002 0 0.000950021 {vdd} 0.00097002 {vdd}
+ 0.000970021 0 0.00105002 0 0.001050021 {vdd} 0.00107002 {vdd} 0.001070021 0 0.00115002 0
+ 0.001150021 {vdd} 0.00117002 {vdd} 0.001170021 0 0.00125002 0 0.001250021 {vdd} 0.00127002 {vdd}
+ 0.001270021 0 0.00135002 0 0.001350021 {vdd} 0.00137002 {vdd} 0.001370021 0 0.00145002 0
+ 0.001450021 {vdd} 0.00147002 {vdd} 0.001470021 0 0.00167002 0 0.001670021 {vdd} 0.00169002 {vdd}
+ 0.001690021 0 0.00177002 0 0.001770021 {vdd} 0.00179002 {vdd} 0.001790021 0 0.00187002 0
+ 0.001870021 {vdd} 0.00189002 {vdd} 0.001890021 0 0.00197002 0 0.001970021 {vdd})
vsel_in1 sel_in1 0 pwl(
+ 0 0 3.002e-05 0 3.0021e-05 {vdd} 5.002e-05 {vdd} 5.0021e-05 0 0.00013002 0
+ 0.000130021 {vdd} 0.00015002 {vdd} 0.000150021 0 0.00035002 0 0.000350021 {vdd} 0.00037002 {vdd}
+ 0.000370021 0 0.00045002 0 0.000450021 {vdd} 0.00047002 {vdd} 0.000470021 0 0.00055002 0
+ 0.000550021 {vdd} 0.00057002 {vdd} 0.000570021 0 0.00065002 0 0.000650021 {vdd} 0.00067002 {vdd}
+ 0.000670021 0 0.00075002 0 0.000750021 {vdd} 0.00077002 {vdd} 0.000770021 0 0.00085002 0
+ 0.000850021 {vdd} 0.00087002 {vdd} 0.000870021 0 0.00107002 0 0.001070021 {vdd} 0.00109002 {vdd}
+ 0.001090021 0 0.00117002 0 0.001170021 {vdd} 0.00119002 {vdd} 0.001190021 0 0.00127002 0
+ 0.001270021 {vdd} 0.00129002 {vdd} 0.001290021 0 0.00137002 0 0.001370021 {vdd} 0.00139002 {vdd}
+ 0.001390021 0 0.00147002 0 0.001470021 {vdd} 0.00149002 {vdd} 0.001490021 0 0.00157002 0
+ 0.001570021 {vdd} 0.00159002 {vdd} 0.001590021 0 0.00179002 0 0.001790021 {vdd} 0.00181002 {vdd}
+ 0.001810021 0 0.00189002 0 0.001890021 {vdd} 0.00191002 {vdd} 0.001910021 0)
vsel_in2 sel_in2 0 pwl(
+ 0 0 5.002e-05 0 5.0021e-05 {vdd} 7.002e-05 {vdd} 7.0021e-05 0 0.00015002 0
+ 0.000150021 {vdd} 0.00017002 {vdd} 0.000170021 0 0.00025002 0 0.000250021 {vdd} 0.00027002 {vdd}
+ 0.000270021 0 0.00047002 0 0.000470021 {vdd} 0.00049002 {vdd} 0.000490021 0 0.00057002 0
+ 0.000570021 {vdd} 0.00059002 {vdd} 0.000590021 0 0.00067002 0 0.000670021 {vdd} 0.00069002 {vdd}
+ 0.000690021 0 0.00077002 0 0.000770021 {vdd} 0.00079002 {vdd} 0.000790021 0 0.00087002 0
+ 0.000870021 {vdd} 0.00089002 {vdd} 0.000890021 0 0.00097002 0 0.000970021 {vdd} 0.00099002 {vdd}
+ 0.000990021 0 0.00119002 0 0.001190021 {vdd} 0.00121002 {vdd} 0.001210021 0 0.00129002 0
+ 0.001290021 {vdd} 0.00131002 {vdd} 0.001310021 0 0.00139002 0 0.001390021 {vdd} 0.00141002 {vdd}
+ 0.001410021 0 0.00149002 0 0.001490021 {vdd} 0.00151002 {vdd} 0.001510021 0 0.00159002 0
+ 0.001590021 {vdd} 0.00161002 {vdd} 0.001610021 0 0.00169002 0 0.001690021 {vdd} 0.00171002 {vdd}
+ 0.001710021 0 0.00191002 0 0.001910021 {vdd} 0.00193002 {vdd} 0.001930021 0)
vsel_in3 sel_in3 0 pwl(
+ 0 0 7.002e-05 0 7.0021e-05 {vdd} 9.002e-05 {vdd} 9.0021e-05 0 0.00017002 0
+ 0.000170021 {vdd} 0.00019002 {vdd} 0.000190021 0 0.00027002 0 0.000270021 {vdd} 0.00029002 {vdd}
+ 0.000290021 0 0.00037002 0 0.000370021 {vdd} 0.00039002 {vdd} 0.000390021 0 0.00059002 0
+ 0.000590021 {vdd} 0.00061002 {vdd} 0.000610021 0 0.00069002 0 0.000690021 {vdd} 0.00071002 {vdd}
+ 0.000710021 0 0.00079002 0 0.000790021 {vdd} 0.00081002 {vdd} 0.000810021 0 0.00089002 0
+ 0.000890021 {vdd} 0.00091002 {vdd} 0.000910021 0 0.00099002 0 0.000990021 {vdd} 0.00101002 {vdd}
+ 0.001010021 0 0.00109002 0 0.001090021 {vdd} 0.00111002 {vdd} 0.001110021 0 0.00131002 0
+ 0.001310021 {vdd} 0.00133002 {vdd} 0.001330021 0 0.00141002 0 0.001410021 {vdd} 0.00143002 {vdd}
+ 0.001430021 0 0.00151002 0 0.001510021 {vdd} 0.00153002 {vdd} 0.001530021 0 0.00161002 0
+ 0.001610021 {vdd} 0.00163002 {vdd} 0.001630021 0 0.00171002 0 0.001710021 {vdd} 0.00173002 {vdd}
+ 0.001730021 0 0.00181002 0 0.001810021 {vdd} 0.00183002 {vdd} 0.001830021 0)
vsel_in4 sel_in4 0 pwl(
+ 0 0 9.002e-05 0 9.0021e-05 {vdd} 0.00011002 {vdd} 0.000110021 0 0.00019002 0
+ 0.000190021 {vdd} 0.00021002 {vdd} 0.000210021 0 0.00029002 0 0.000290021 {vdd} 0.00031002 {vdd}
+ 0.000310021 0 0.00039002 0 0.000390021 {vdd} 0.00041002 {vdd} 0.000410021 0 0.00049002 0
+ 0.000490021 {vdd} 0.00051002 {vdd} 0.000510021 0 0.00071002 0 0.000710021 {vdd} 0.00073002 {vdd}
+ 0.000730021 0 0.00081002 0 0.000810021 {vdd} 0.00083002 {vdd} 0.000830021 0 0.00091002 0
+ 0.000910021 {vdd} 0.00093002 {vdd} 0.000930021 0 0.00101002 0 0.001010021 {vdd} 0.00103002 {vdd}
+ 0.001030021 0 0.00111002 0 0.001110021 {vdd} 0.00113002 {vdd} 0.001130021 0 0.00121002 0
+ 0.001210021 {vdd} 0.00123002 {vdd} 0.001230021 0 0.00143002 0 0.001430021 {vdd} 0.00145002 {vdd}
+ 0.001450021 0 0.00153002 0 0.001530021 {vdd} 0.00155002 {vdd} 0.001550021 0 0.00163002 0
+ 0.001630021 {vdd} 0.00165002 {vdd} 0.001650021 0 0.00173002 0 0.001730021 {vdd} 0.00175002 {vdd}
+ 0.001750021 0 0.00183002 0 0.001830021 {vdd} 0.00185002 {vdd} 0.001850021 0 0.00193002 0
+ 0.001930021 {vdd} 0.00195002 {vdd} 0.001950021 0)
vsel_in5 sel_in5 0 pwl(
+ 0 0 0.00011002 0 0.000110021 {vdd} 0.00013002 {vdd} 0.000130021 0 0.00021002 0
+ 0.000210021 {vdd} 0.00023002 {vdd} 0.000230021 0 0.00031002 0 0.000310021 {vdd} 0.00033002 {vdd}
+ 0.000330021 0 0.00041002 0 0.000410021 {vdd} 0.00043002 {vdd} 0.000430021 0 0.00051002 0
+ 0.000510021 {vdd} 0.00053002 {vdd} 0.000530021 0 0.00061002 0 0.000610021 {vdd} 0.00063002 {vdd}
+ 0.000630021 0 0.00083002 0 0.000830021 {vdd} 0.00085002 {vdd} 0.000850021 0 0.00093002 0
+ 0.000930021 {vdd} 0.00095002 {vdd} 0.000950021 0 0.00103002 0 0.001030021 {vdd} 0.00105002 {vdd}
+ 0.001050021 0 0.00113002 0 0.001130021 {vdd} 0.00115002 {vdd} 0.001150021 0 0.00123002 0
+ 0.001230021 {vdd} 0.00125002 {vdd} 0.001250021 0 0.00133002 0 0.001330021 {vdd} 0.00135002 {vdd}
+ 0.001350021 0 0.00155002 0 0.001550021 {vdd} 0.00157002 {vdd} 0.001570021 0 0.00165002 0
+ 0.001650021 {vdd} 0.00167002 {vdd} 0.001670021 0 0.00175002 0 0.001750021 {vdd} 0.00177002 {vdd}
+ 0.001770021 0 0.00185002 0 0.001850021 {vdd} 0.00187002 {vdd} 0.001870021 0 0.00195002 0
+ 0.001950021 {vdd} 0.00197002 {vdd} 0.001970021 0)

xint vddi 0 e1 e5 vcm nbias vint g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst sc_integrator
xcmp vddc 0 vint vcm strobe bs comparator
xpg vddp 0 clk int_rst run sel_in0 sel_in1 sel_in2 sel_in3 sel_in4 sel_in5 bs nbias
+ strobe sel0 sel1 sel2 sel3 sel4 sel5 dv g_dv_e1 g_dv_e5 g_be_e5 g_be_vss g_u g_fb g_rst phase_gen

* unit-array steering inverters and the controller input
csel0 sel0 0 5f
csel1 sel1 0 5f
csel2 sel2 0 5f
csel3 sel3 0 5f
csel4 sel4 0 5f
csel5 sel5 0 5f
cdv dv 0 10f

* Tight charge and truncation tolerances and a 50 ns step limit. With the
* defaults, steps across the phase edges let Newton land the latches and the
* StrongARM in the wrong state, and the bitstream goes wrong.
.options method=gear trtol=2 chgtol=1e-16

.control
set num_threads=1
save v(vint) v(e1) v(e5) v(dv) v(g_dv_e5) v(g_be_vss) v(clk) i(vddi) i(vddc) i(vddp)
tran 50n 0.001956

meas tran vddval find v(clk) at=3.5e-05

* count the VBE transfers at the rising edges that end cycles 1 to 96
let nvbe = 0
let nbad = 0
let k = 2
while k <= 97
  let tk = 1e-05 + k * 2e-05
  meas tran dvk find v(dv) at=$&tk
  if dvk < 0.5 * vddval
    let nvbe = nvbe + 1
  end
  if dvk > 0.1 * vddval and dvk < 0.9 * vddval
    let nbad = nbad + 1
  end
  let k = k + 1
end

* emitter voltages at the ends of phi1 and phi2
let vbe_sum = 0
let dvbe_sum = 0
let k = 1
while k <= 96
  let ta = 1.998e-05 + k * 2e-05
  let tb = 2.998e-05 + k * 2e-05
  meas tran e5a find v(e5) at=$&ta
  meas tran e1a find v(e1) at=$&ta
  meas tran e5b find v(e5) at=$&tb
  let vbe_sum = vbe_sum + e5a
  let dvbe_sum = dvbe_sum + e5b - e1a
  let k = k + 1
end
let vbe = vbe_sum / 96
let dvbe = dvbe_sum / 96
let vref = vbe + 16 * dvbe

* residue: vint before the first counted transfer and after run falls
meas tran t_first when v(g_dv_e5)=0.5 rise=1 from=4e-05
meas tran t_first_be when v(g_be_vss)=0.5 rise=1 from=4e-05
let t_start = min(t_first, t_first_be) - 50n
meas tran vint_start find v(vint) at=$&t_start
meas tran vint_end find v(vint) at=0.001955

let mu_count = nvbe / 96 - 6 * (vint_end - vint_start) / (96 * vref)
let mu_nodes = 16 * dvbe / vref
let mu_error = mu_count - mu_nodes
meas tran idd_int avg i(vddi) from=3e-05 to=0.00195
meas tran idd_cmp avg i(vddc) from=3e-05 to=0.00195
meas tran idd_pg avg i(vddp) from=3e-05 to=0.00195
let idd_int_ua = -1e6 * idd_int
let idd_cmp_ua = -1e6 * idd_cmp
let idd_pg_ua = -1e6 * idd_pg
echo modulator_count = $&nvbe
echo modulator_dv_unsettled = $&nbad
echo modulator_mu_count = $&mu_count
echo modulator_mu_nodes = $&mu_nodes
echo modulator_mu_error = $&mu_error
echo modulator_idd_sc_integrator_ua = $&idd_int_ua
echo modulator_idd_comparator_ua = $&idd_cmp_ua
echo modulator_idd_phase_gen_ua = $&idd_pg_ua
.endc
.end
