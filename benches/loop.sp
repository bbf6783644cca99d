closematch_lna loop gains of the bias error amplifier, the stage self-bias loops and the replica loop, trimmed

* The blocks are wired as in lna_analog, except that each loop is opened at its test port by
* a series source of 0 V, so the trim sees the closed circuit at DC. Each source sits between
* a low-impedance side (the error amplifier's output, a stage or replica output) and a
* high-impedance one (NMOS gates, 430 to 530 kohm resistors), where the injection reads the
* loop gain as -v(driving side) / v(port side).
* The wiring below is a copy of the parent's, which tests/test_netlists.py holds to it.

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include ../circuits/lna_stage1.spice
.include ../circuits/lna_capbank.spice
.include ../circuits/lna_stage2.spice
.include ../circuits/lna_buffer.spice
.include ../circuits/lna_bias.spice
.include ../circuits/lna_decap.spice
.include ../circuits/lna_gate_inductor.spice
.include tester.spice

* AMPLIFIER
Xlg in gate lna_gate_inductor
Xs1 vdd1 vss1 gate o1 sense1 vbn vcn vcp vlsr lna_stage1
Xcb vdd vss1 o1 c0 c1 c2 lna_capbank
Xs2 vdd vss o1 o2 sense2 vbp2 vcn2 vcp2 lna_stage2
Xbuf vdd vss o2 out vbg vbs lna_buffer
Xbias vdd vss iref b0 b1 b2 b3 vbn vcn vcp vls vlsr vbp2 vcn2 vcp2 vbg vbs outr senser lna_bias
Xdecap vdd vdd1 vss vss1 lna_decap
.param rsub=1k croute=20f
Rsub vss vss1 {rsub}
Cw_gate gate vss1 10f
Cw_o1 o1 vss 30f
Cw_o2 o2 vss 21f
Cw_out out vss 67f
Cw_vbn vbn vss 20f
Cw_vls vlsr vss 20f
Cw_vcn vcn vss {croute}
Cw_vcp vcp vss {croute}

* PORTS
* vsrc is the trim's reflection source and is silenced for the loop runs.
vsrc src 0 dc 0 ac 1
Rsource src rfin 50
Cblock_in rfin in {cblock}
Cblock_out out rfout {cblock}
Rload rfout 0 50

* INJECTION
vloop_bias vlsr vls dc 0 ac 0
vloop_stage2 sense2 o2 dc 0 ac 0
vloop_stage1 sense1 o1 dc 0 ac 0
vloop_replica senser outr dc 0 ac 0

* ERROR AMPLIFIER HOLD
* Raised to 1 F for the replica run alone. With the error amplifier free, its loop holds outr
* below its own crossover, and what is left at senser is no loop gain of the replica stage.
Chold vlsr 0 1e-18

.include production_trim.spice

.control
* LOOPS
* Name, port node after the source and the node that drives it, in the same order.
set loops = ( bias stage2 stage1 replica )
set ports = ( vlsr sense2 sense1 senser )
set drives = ( vls o2 o1 outr )
let loop_count = 4
let slot = 1
let pm_found = vector(4) * 0
let ugf_found = vector(4) * 0
let dc_found = vector(4) * 0
let crossing_count = vector(4) * 0
let phasedc = 0
let dcgain = 0
let point = 0
let points = 0
let share = 0
let crossing_phase = 0
let margin = 0
let bias_pm_deg = 0
let bias_ugf_hz = 0
let bias_dc_db = 0
let stage2_pm_deg = 0
let stage2_ugf_hz = 0
let stage2_dc_db = 0
let stage1_pm_deg = 0
let stage1_ugf_hz = 0
let stage1_dc_db = 0
let replica_pm_deg = 0
let replica_ugf_hz = 0
let replica_dc_db = 0
alter vsrc acmag = 0

* LOOP GAIN AND CROSSINGS
* Every 0 dB crossing is found from the sweep itself, so a loop without one can never
* report a value left from an earlier loop. The margin is the least over all crossings,
* from the unwrapped phase, which starts near 0 for negative feedback.
while slot <= loop_count
  set loop = $loops[$&slot]
  set port = $ports[$&slot]
  set drive = $drives[$&slot]
  alter vloop_$loop acmag = 1
  if slot = 4
    alter chold = 1
  end
  ac dec 40 100 10e9
  let gain = -v($drive) / v($port)
  let gain_db = db(gain)
  let gain_deg = 180 / pi * cph(gain)
  let hz = real(frequency)
  let points = length(hz)
  let dcgain = gain_db[0]
  let phasedc = gain_deg[0]
  let dc_found[slot - 1] = gain_db[0]
  let pm_found[slot - 1] = 1000
  let point = 1
  while point < points
    if (gain_db[point - 1] >= 0 & gain_db[point] < 0) | (gain_db[point - 1] < 0 & gain_db[point] >= 0)
      let share = gain_db[point - 1] / (gain_db[point - 1] - gain_db[point])
      let crossing_phase = gain_deg[point - 1] + share * (gain_deg[point] - gain_deg[point - 1])
      let margin = 180 + crossing_phase
      if crossing_count[slot - 1] = 0
        let ugf_found[slot - 1] = hz[point - 1] * (hz[point] / hz[point - 1]) ^ share
      end
      if margin < pm_found[slot - 1]
        let pm_found[slot - 1] = margin
      end
      let crossing_count[slot - 1] = crossing_count[slot - 1] + 1
    end
    let point = point + 1
  end
  if abs(phasedc) > 90
    echo "error: the $loop loop feeds back positively at 100 Hz, phase $&phasedc deg"
  end
  if crossing_count[slot - 1] = 0
    echo "error: the $loop loop gain never crosses 0 dB from 100 Hz to 10 GHz, $&dcgain dB at 100 Hz"
  end
  alter vloop_$loop acmag = 0
  alter chold = 1e-18
  destroy all
  let slot = slot + 1
end

* FIGURES
let bias_pm_deg = pm_found[0]
let bias_ugf_hz = ugf_found[0]
let bias_dc_db = dc_found[0]
let stage2_pm_deg = pm_found[1]
let stage2_ugf_hz = ugf_found[1]
let stage2_dc_db = dc_found[1]
let stage1_pm_deg = pm_found[2]
let stage1_ugf_hz = ugf_found[2]
let stage1_dc_db = dc_found[2]
let replica_pm_deg = pm_found[3]
let replica_ugf_hz = ugf_found[3]
let replica_dc_db = dc_found[3]
if crossing_count[0] > 0
  print bias_pm_deg bias_ugf_hz
end
if crossing_count[1] > 0
  print stage2_pm_deg stage2_ugf_hz
end
if crossing_count[2] > 0
  print stage1_pm_deg stage1_ugf_hz
end
if crossing_count[3] > 0
  print replica_pm_deg replica_ugf_hz
end
print bias_dc_db stage2_dc_db stage1_dc_db replica_dc_db
.endc
.end
