closematch_lna input 1 dB compression at 7 GHz, trimmed, tone ramped in and stepped up through the powers

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.param vdd=1.2
.include dut.spice

* TONE
* One run: the envelope rises over tone_rise to the first power, then steps up through the
* powers, each held for tone_hold with a ramp of tone_step between them. A tone switched on
* at once steps the stage-1 output, which stage 2's gain below the band carries for about a
* microsecond, so it is never switched. A 5 ns step between powers still kicked the stage-2
* output by 60 mV, so the ramps take 40 ns and Renv and Cenv round their corners. The gain
* comes within 0.03 dB of its settled value about 200 ns after a step, so each power is held
* 300 ns and the post script reads its last quarter.
* Powers past tone_levels are not simulated. vsrc carries the trim's AC drive alone.
.param tone_rise=50n tone_hold=300n tone_step=40n tone_levels=7
.param tone_p1=-40 tone_p2=-30 tone_p3=-26 tone_p4=-24 tone_p5=-22 tone_p6=-20 tone_p7=-18 tone_p8=-16 tone_p9=-14
.param tone_a1={sqrt(0.4 * 10^(tone_p1 / 10))} tone_a2={sqrt(0.4 * 10^(tone_p2 / 10))}
.param tone_a3={sqrt(0.4 * 10^(tone_p3 / 10))} tone_a4={sqrt(0.4 * 10^(tone_p4 / 10))}
.param tone_a5={sqrt(0.4 * 10^(tone_p5 / 10))} tone_a6={sqrt(0.4 * 10^(tone_p6 / 10))}
.param tone_a7={sqrt(0.4 * 10^(tone_p7 / 10))} tone_a8={sqrt(0.4 * 10^(tone_p8 / 10))}
.param tone_a9={sqrt(0.4 * 10^(tone_p9 / 10))}
.param tone_period={tone_hold + tone_step}
.param tone_end={tone_rise + (tone_levels - 1) * tone_period + tone_hold}
venv env 0 pwl(0 0 {tone_rise} {tone_a1}
+ {tone_rise + tone_hold} {tone_a1} {tone_rise + tone_period} {tone_a2}
+ {tone_rise + tone_period + tone_hold} {tone_a2} {tone_rise + 2 * tone_period} {tone_a3}
+ {tone_rise + 2 * tone_period + tone_hold} {tone_a3} {tone_rise + 3 * tone_period} {tone_a4}
+ {tone_rise + 3 * tone_period + tone_hold} {tone_a4} {tone_rise + 4 * tone_period} {tone_a5}
+ {tone_rise + 4 * tone_period + tone_hold} {tone_a5} {tone_rise + 5 * tone_period} {tone_a6}
+ {tone_rise + 5 * tone_period + tone_hold} {tone_a6} {tone_rise + 6 * tone_period} {tone_a7}
+ {tone_rise + 6 * tone_period + tone_hold} {tone_a7} {tone_rise + 7 * tone_period} {tone_a8}
+ {tone_rise + 7 * tone_period + tone_hold} {tone_a8} {tone_rise + 8 * tone_period} {tone_a9})
Renv env envelope 1k
Cenv envelope 0 5p  $ 5 ns, settled to 0.01 dB within 50 ns of a ramp's end
Btone tone 0 v = v(envelope) * sin(2 * pi * 7e9 * time)
vsrc src tone dc 0 ac 1
Rsource src rfin 50
Rload rfout 0 50

* SCHEDULE
* Read back after the operating point, so the control block and the post script see the
* parameters that the run was given.
vsched_rise sched_rise 0 {tone_rise}
vsched_hold sched_hold 0 {tone_hold}
vsched_period sched_period 0 {tone_period}
vsched_levels sched_levels 0 {tone_levels}
vsched_end sched_end 0 {tone_end}
vsched_p1 sched_p1 0 {tone_p1}
vsched_p2 sched_p2 0 {tone_p2}
vsched_p3 sched_p3 0 {tone_p3}
vsched_p4 sched_p4 0 {tone_p4}
vsched_p5 sched_p5 0 {tone_p5}
vsched_p6 sched_p6 0 {tone_p6}
vsched_p7 sched_p7 0 {tone_p7}
vsched_p8 sched_p8 0 {tone_p8}
vsched_p9 sched_p9 0 {tone_p9}

.include production_trim.spice

.control
let rest_s1_n1 = 0
let rest_s1_n2 = 0
let rest_s1_p2 = 0
let rest_s1_p1 = 0
let rest_s2_n1 = 0
let rest_s2_n2 = 0
let rest_s2_p2 = 0
let rest_s2_p1 = 0
let rest_buf_f = 0
let rest_buf_s = 0
let powers = vector(9) * 0
let level = 0
let levels = 0
let rise = 0
let hold = 0
let period = 0
let stop = 0
let peak = 0
let from = 0
let to = 0
let nearest = 1000
let low_from = 0
let low_to = 0
op
let rest_s1_n1 = v(xdut.xs1.xn)
let rest_s1_n2 = v(xdut.o1) - v(xdut.xs1.xn)
let rest_s1_p2 = v(xdut.xs1.xp) - v(xdut.o1)
let rest_s1_p1 = v(vdd1) - v(xdut.xs1.xp)
let rest_s2_n1 = v(xdut.xs2.xn)
let rest_s2_n2 = v(xdut.o2) - v(xdut.xs2.xn)
let rest_s2_p2 = v(xdut.xs2.xp) - v(xdut.o2)
let rest_s2_p1 = v(vdd) - v(xdut.xs2.xp)
let rest_buf_f = v(vdd) - v(xdut.xbuf.src)
let rest_buf_s = v(xdut.xbuf.src)
let rise = v(sched_rise)
let hold = v(sched_hold)
let period = v(sched_period)
let levels = floor(v(sched_levels) + 0.5)
let stop = v(sched_end)
let powers[0] = v(sched_p1)
let powers[1] = v(sched_p2)
let powers[2] = v(sched_p3)
let powers[3] = v(sched_p4)
let powers[4] = v(sched_p5)
let powers[5] = v(sched_p6)
let powers[6] = v(sched_p7)
let powers[7] = v(sched_p8)
let powers[8] = v(sched_p9)
destroy all

* SCHEDULE FILE
* One line a power: dBm, start and end of its hold in seconds.
echo "* dbm hold_start hold_end" > schedule.txt
while level < levels
  let from = rise + level * period
  let to = from + hold
  let peak = powers[level]
  echo "$&peak $&from $&to" >> schedule.txt
  if abs(peak + 22) < nearest
    let nearest = abs(peak + 22)
    let low_from = to - hold / 2
    let low_to = to
  end
  let level = level + 1
end

* STEPPED TONE
* Trap at a 5 ps maximum step, set after the trim so that the trim keeps the configuration's
* method. Gear at 7 ps damps the tone by 0.6 dB.
option method=trap
save v(src) v(rfout) v(vdd) v(vdd1) v(xdut.o1) v(xdut.o2) v(xdut.xs1.xn) v(xdut.xs1.xp) v(xdut.xs2.xn) v(xdut.xs2.xp) v(xdut.xbuf.src)
tran 5p $&stop 0 5p
wrdata tone.txt v(src) v(rfout) v(xdut.o1) v(xdut.o2)
rusage time

* HEADROOM AT THE PEAKS
* Least Vds over the second half of the hold nearest -22 dBm, less the device's Vds at rest.
* Node voltages only, so that it reads the same on the extracted core; the op bench prints
* each device's Vds - Vdsat at rest on the schematic.
meas tran low_s1_n1 min v(xdut.xs1.xn) from=$&low_from to=$&low_to
let vds_s1_n2 = v(xdut.o1) - v(xdut.xs1.xn)
meas tran low_s1_n2 min vds_s1_n2 from=$&low_from to=$&low_to
let vds_s1_p2 = v(xdut.xs1.xp) - v(xdut.o1)
meas tran low_s1_p2 min vds_s1_p2 from=$&low_from to=$&low_to
let vds_s1_p1 = v(vdd1) - v(xdut.xs1.xp)
meas tran low_s1_p1 min vds_s1_p1 from=$&low_from to=$&low_to
meas tran low_s2_n1 min v(xdut.xs2.xn) from=$&low_from to=$&low_to
let vds_s2_n2 = v(xdut.o2) - v(xdut.xs2.xn)
meas tran low_s2_n2 min vds_s2_n2 from=$&low_from to=$&low_to
let vds_s2_p2 = v(xdut.xs2.xp) - v(xdut.o2)
meas tran low_s2_p2 min vds_s2_p2 from=$&low_from to=$&low_to
let vds_s2_p1 = v(vdd) - v(xdut.xs2.xp)
meas tran low_s2_p1 min vds_s2_p1 from=$&low_from to=$&low_to
let vds_buf_f = v(vdd) - v(xdut.xbuf.src)
meas tran low_buf_f min vds_buf_f from=$&low_from to=$&low_to
meas tran low_buf_s min v(xdut.xbuf.src) from=$&low_from to=$&low_to
let swing_s1_n1 = low_s1_n1 - rest_s1_n1
let swing_s1_n2 = low_s1_n2 - rest_s1_n2
let swing_s1_p2 = low_s1_p2 - rest_s1_p2
let swing_s1_p1 = low_s1_p1 - rest_s1_p1
let swing_s2_n1 = low_s2_n1 - rest_s2_n1
let swing_s2_n2 = low_s2_n2 - rest_s2_n2
let swing_s2_p2 = low_s2_p2 - rest_s2_p2
let swing_s2_p1 = low_s2_p1 - rest_s2_p1
let swing_buf_f = low_buf_f - rest_buf_f
let swing_buf_s = low_buf_s - rest_buf_s
print swing_s1_n1 swing_s1_n2 swing_s1_p2 swing_s1_p1
print swing_s2_n1 swing_s2_n2 swing_s2_p2 swing_s2_p1
print swing_buf_f swing_buf_s
.endc
.end
