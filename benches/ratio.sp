alstherm_dem emitter current ratio over the rotation phases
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

* Operating points to 1 uV from the starting guesses only, as in the error bench
.options reltol=1e-6 vntol=1e-9 abstol=1e-15 itl1=500 gminsteps=0 srcsteps=0

.control
set num_threads=1
set numdgt=8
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

* The check looks at the bias only. A wrong steering pair must still give a ratio, however far off.
let ratio = vector(6)
foreach phase 0 1 2 3 4 5
  foreach k 0 1 2 3 4 5
    alter vsel$k dc=0
  end
  alter vsel$phase dc=$&level
  op
  if abs(v(vdd) - level) > 1e-6
    echo "Error: vdd is not the applied $&level V in phase $phase"
    quit 1
  end
  let bias_dvbe = v(xbias.qe5) - v(xbias.qb5) - v(xbias.qe1)
  if (bias_dvbe < 0.02) | (bias_dvbe > 0.06) | (v(vbp) < 0.05) | (v(vcm) < 0.4) | (v(vcm) > 1.2)
    echo "Error: false operating point of the bias in phase $phase"
    quit 1
  end
  let phase_ratio = i(vout5)/i(vout1)
  let ratio[$phase] = phase_ratio
  echo "phase $phase ratio $&phase_ratio"
end

let ratio_dem = mean(ratio)
let ratio_static = ratio[0]
print ratio_dem ratio_static
.endc
.end
