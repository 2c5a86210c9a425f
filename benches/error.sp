alstherm_dem emitter voltages over temperature and rotation phase
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ptat_bias.sp
.include ../spice/unit_array.sp
.include ../spice/pnp_quad.sp
.include bias_core.inc
.include guesses.inc

vsup vdd 0 {vdd}

* rotation pointer, one-hot, set for each phase in .control
vsel0 seldrv0 0 {vdd}
vsel1 seldrv1 0 0
vsel2 seldrv2 0 0
vsel3 seldrv3 0 0
vsel4 seldrv4 0 0
vsel5 seldrv5 0 0

* beta replica, one Q5 unit at the core's density: extraction renumbers pnp_quad's devices, so the
* core's own beta can't be read by name
fbeta 0 erep vout5 0.25
xqrep crep brep erep sky130_fd_pr__pnp_05v5_W3p40L3p40
vcrep crep 0 0
vbrep brep 0 0

* Operating points to 1 uV (the default reltol leaves e1 and e5 up to 0.6 mV off), from the starting
* guesses only. These are netlist options because reset drops those set in .control.
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gminsteps=0 srcsteps=0

.control
set num_threads=1
set wr_singlescale
* No transient operating point either. gmin stepping, source stepping and optran start from scratch and
* can land on false states, carry res_xhigh_po into overflow, or leave the supply at zero, so a point
* that does not converge voids the run.
optran 1 0 0 0 1u 0

* guesses for this supply
let level = @vsup[dc]
if abs(@vguess_vdd[dc] - level) > 1e-6
  echo "Error: no starting guesses for a supply of $&level V"
  quit 1
end

* result tables, 15 temperatures of 6 phases, and beta in phase 0
let table_temp = vector(90)
let table_phase = vector(90)
let table_e1 = vector(90)
let table_e5 = vector(90)
let beta_temp = vector(15)
let beta_core = vector(15)
let beta_bias = vector(15)
set qbias = q.xbias.xqb5.qsky130_fd_pr__pnp_05v5_w3p40l3p40
let row = 0
let point = 0

* A fresh operating point at each temperature, from the guesses for that temperature. A DC sweep of
* temperature stopped converging from its own neighbour below 24 C at fast_hot, even in 0.05 C steps,
* while each point converges from its own guesses.
foreach temp_c 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
  alterparam guess_temp = $temp_c
  reset
  option temp = $temp_c
  if abs(@vguess_temp[dc] - $temp_c) > 1e-9
    echo "Error: the starting guesses are not those of $temp_c C"
    quit 1
  end
  foreach phase 0 1 2 3 4 5
    foreach k 0 1 2 3 4 5
      alter vsel$k dc=0
    end
    alter vsel$phase dc=$&level
    op
    if abs(v(vdd) - level) > 1e-6
      echo "Error: vdd is not the applied $&level V at $temp_c C in phase $phase"
      quit 1
    end
    * vcm too: a false state once held vcm kilovolts below ground while dVBE and vbp looked right
    let delta = v(e5) - v(e1)
    if (delta < 0.02) | (delta > 0.06) | (v(vbp) < 0.05) | (v(vcm) < 0.4) | (v(vcm) > 1.2)
      echo "Error: false operating point at $temp_c C in phase $phase"
      quit 1
    end
    let table_temp[row] = $temp_c
    let table_phase[row] = $phase
    let table_e1[row] = v(e1)
    let table_e5[row] = v(e5)
    let row = row + 1
    if $phase = 0
      let beta_temp[point] = $temp_c
      let beta_core[point] = i(vcrep) / i(vbrep)
      let beta_bias[point] = @{$qbias}[ic] / @{$qbias}[ib]
      let point = point + 1
    end
    destroy
  end
end

* tables for the post script
setplot const
setscale table_temp
wrdata error_nodes.txt table_phase table_e1 table_e5
setscale beta_temp
wrdata error_beta.txt beta_core beta_bias
.endc
.end
