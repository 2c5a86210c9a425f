alstherm_dem bias start-up after a 10 us supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/unit_array.sp
.include ../spice/pnp_quad.sp
.include ../spice/sc_integrator.sp
.include bias_core.inc
.include guesses.inc

* supply, DC value for the operating point and a ramp for the transient
vsup vdd 0 dc {vdd} pwl(0 0 10u {vdd})

* core in phase 0, sel0 following the supply
vsel0 seldrv0 0 dc {vdd} pwl(0 0 10u {vdd})
vsel1 seldrv1 0 0
vsel2 seldrv2 0 0
vsel3 seldrv3 0 0
vsel4 seldrv4 0 0
vsel5 seldrv5 0 0

* the modulator's load on vcm at power-up: its decoupling, and its filter with the switch closed, because
* phase_gen holds g_rst high until the first conversion
xcvcm vcm 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xfilter vcm vcm_filtered g_rst 0 vcm_filter
rg_rst vdd g_rst 1k

* Rb replica at the same corner and temperature
* A copy of Rb's five segments carries a known current, so Rb is read as V/I. This also follows
* the simulator's own treatment of res_xhigh_po, which has no temperature coefficient in ngspice.
irep 0 rrep 160n
xrep1 rrep rrep1 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep2 rrep1 rrep2 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep3 rrep2 rrep3 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep4 rrep3 rrep4 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35
xrep5 rrep4 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=35

* Reference operating point to 1 uV from the starting guesses only, as in the error bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gminsteps=0 srcsteps=0

.control
set num_threads=1
set numdgt=10
optran 1 0 0 0 1u 0

* guesses for this supply and temperature
let level = @vsup[dc]
if abs(@vguess_vdd[dc] - level) > 1e-6
  echo "Error: no starting guesses for a supply of $&level V"
  quit 1
end
alterparam guess_temp = $temp
reset
if abs(@vguess_temp[dc] - $temp) > 1e-9
  echo "Error: the starting guesses are not those of $temp C"
  quit 1
end
option method=gear
save v(vdd) i(vout1) i(vout5) v(xbias.qe1) v(xbias.qe5) v(xbias.qb5) v(rrep)

* reference from the operating point at full supply
op
if abs(v(vdd) - level) > 1e-6
  echo "Error: vdd is not the applied $&level V"
  quit 1
end
let i_ref = (i(vout1) + i(vout5))/6
let dvbe = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
let v_rbeta = v(xbias.qb5)
let rb = v(rrep)/160n
echo "i_ref $&i_ref" > startup_points.txt
echo "dvbe $&dvbe" >> startup_points.txt
echo "v_rbeta $&v_rbeta" >> startup_points.txt
echo "rb $&rb" >> startup_points.txt

* ramp from zero
option reltol=1e-3 vntol=1e-6 abstol=1e-12
tran 0.5u 600u uic
let i_unit = (i(vout1) + i(vout5))/6
meas tran i_500us find i_unit at=500u
meas tran i_600us find i_unit at=600u
echo "i_500us $&i_500us" >> startup_points.txt
echo "i_600us $&i_600us" >> startup_points.txt

* unit current against time for the datasheet, on the transient's own 0.5 us grid
linearize i_unit
set wr_vecnames
set wr_singlescale
wrdata startup_current.txt i_unit
.endc
.end
