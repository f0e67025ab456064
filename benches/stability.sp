stability: phase margins of the gain DAC's regulation loops and the charge pump's servo
.include ../design/tda_top.spice

* Each loop is broken by Tian's probe (a series voltage source and a shunt current
* source at one node, two AC runs) at a port pair that tda_top joins: VGAIN and
* VGAIN_DRIVE, VREF and VREF_DRIVE (tda_gain_dac), DUMMY_SENSE and DUMMY (tda_cp).
* The probe's sources are 0 V and 0 A at DC, so the operating point is the closed
* loop's. The method is checked first on a two-pole loop with a loaded break,
* whose margin is computed here in closed form.

vsupply vdd 0 {vdd}
* IBIAS from its own source
vibias ibsupply 0 {vdd}
ibias ibsupply ibias 10u

* controls held by kit buffers from the rails
xhigh vdd 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xlow 0 0 0 vdd vdd low sky130_fd_sc_hd__buf_2
* gain code through kit buffers, 200 ohm source; the control section sets it
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 0
rcode0 code0 code0a 200
rcode1 code1 code1a 200
rcode2 code2 code2a 200
xbuffer0 code0a 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xbuffer1 code1a 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xbuffer2 code2a 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2

* bias and DACs, loops broken at the amplifier outputs
xbias ibias low vbp vbn vleg vdd 0 tda_bias
xgain n2 n1 n0 low vleg vgain vgaindrive vref vrefdrive vcascode vdd 0 tda_gain_dac
vprobegain vgain vgaindrive dc 0 ac 0
iprobegain 0 vgain dc 0 ac 0
vprobereference vref vrefdrive dc 0 ac 0
iprobereference 0 vref dc 0 ac 0

* Core as the DACs' and the pump's load: idle halves (inputs and CLK low), their
* starve gates on VGAIN, VREF and VCTRL
xcore low low low high high vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb vdd 0 tda_amplifier
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1

* Pump tracking with both steering pairs parked on the dummy (UP and DN low), servo
* loop broken between the dummy node and the servo's sense input
xpump low high low high high low low vbn vctrl dummy dummysense vdd 0 tda_cp
vprobeservo dummysense dummy dc 0 ac 0
iprobeservo 0 dummysense dc 0 ac 0

* VCTRL near lock: four starve units with footers at 40 uA, outside the servo loop
ilock vdd vctrl 40u
xlock1 vctrl vctrl lockfoot 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xlock2 vctrl vctrl lockfoot 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xlock3 vctrl vctrl lockfoot 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xlock4 vctrl vctrl lockfoot 0 sky130_fd_pr__nfet_01v8 W=5 L=4
xlockfoot lockfoot vdd 0 0 sky130_fd_pr__nfet_01v8 W=20 L=0.5

* estimated wire loads, as in tda_top
cwirevgain vgain 0 15f
cwirevref vref 0 15f
cwirevctrl vctrl 0 20f
cwirevbp vbp 0 20f
cwirevleg vleg 0 20f

* Method check: loop input b, g1 into n1 (100 kohm, 200 pF), inverting g2 into a
* (10 kohm, 2 pF), b loaded by 20 kohm and 0.5 pF, probe between b and a
gcheck1 0 checkn1 checkb 0 1m
rcheck1 checkn1 0 100k
ccheck1 checkn1 0 200p
gcheck2 checka 0 checkn1 0 1m
rcheck2 checka 0 10k
ccheck2 checka 0 2p
rcheckb checkb 0 20k
ccheckb checkb 0 0.5p
vprobecheck checkb checka dc 0 ac 0
iprobecheck 0 checkb dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supplyvolts = $&supply
* Tian's probe at each break, one loop at a time: the check loop, the gain DAC's
* loop at codes 1 to 5, the reference DAC's loop and the servo
* Each analysis makes a new plot: the loop's counters live in the plot made here,
* and results cross between plots as variables.
setplot new
set home = $curplot
set dacmargin = 1000
set servomargin = 1000
set checkmargin = 1000
let run = 0
while run < 8
  * kind 0: check, 1: gain DAC, 2: reference DAC, 3: servo
  let kind = 1
  let code = run
  if run = 0
    let kind = 0
    let code = 3
  end
  if run = 6
    let kind = 2
    let code = 3
  end
  if run = 7
    let kind = 3
    let code = 3
  end
  let bit0 = code % 2
  let bit1 = floor(code / 2) % 2
  let bit2 = floor(code / 4) % 2
  let level0 = bit0 * $supplyvolts
  let level1 = bit1 * $supplyvolts
  let level2 = bit2 * $supplyvolts
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  if kind = 0
    set probe = check
    set node = checkb
    set name = "check"
  end
  if kind = 1
    set probe = gain
    set node = vgain
    set name = "gain DAC, code $&code"
  end
  if kind = 2
    set probe = reference
    set node = vref
    set name = "reference DAC"
  end
  if kind = 3
    set probe = servo
    set node = dummysense
    set name = "servo"
  end
  * voltage injection
  alter vprobe$probe acmag = 1
  alter iprobe$probe acmag = 0
  ac dec 20 0.1 5g
  let injected.v = v($node)
  let injected.i = i(vprobe$probe)
  set injected = $curplot
  * current injection
  alter vprobe$probe acmag = 0
  alter iprobe$probe acmag = 1
  ac dec 20 0.1 5g
  alter iprobe$probe acmag = 0
  let v1 = {$injected}.injected.v
  let i1 = {$injected}.injected.i
  let loop = -1 / (1 - 1 / (2 * (i1 * v($node) - v1 * i(vprobe$probe)) + v1 + i(vprobe$probe)))
  let loopmag = mag(loop)
  let loopphase = 180 / pi * cph(loop)
  * phase is continuous from 0.1 Hz, where the loop gain is real and positive
  let turns = floor(loopphase[0] / 360 + 0.5)
  * measured values carry a dot in their names, so that only the figures below
  * read as name = number in the log
  meas ac unity.frequency when loopmag=1 fall=1
  let unityfrequency = unity.frequency
  meas ac unity.phase find loopphase at=$&unityfrequency
  let margin = 180 + unity.phase - 360 * turns
  let unitymhz = unityfrequency / 1e6
  let lowdb = db(loopmag[0])
  echo "loop $name: phase margin $&margin deg at $&unitymhz MHz, loop gain at 0.1 Hz $&lowdb dB"
  set marginvalue = "$&margin"
  setplot $home
  let margin = $marginvalue
  let lowest = $dacmargin
  if kind = 0
    set checkmargin = "$&margin"
  end
  if kind = 1
    if margin < lowest
      set dacmargin = "$&margin"
    end
  end
  if kind = 2
    if margin < lowest
      set dacmargin = "$&margin"
    end
  end
  if kind = 3
    set servomargin = "$&margin"
  end
  let run = run + 1
end

* margin of the check loop in closed form: T0 / ((1 + s/p1)(1 + s/p2))
let check.p1 = 1 / (100k * 200p)
let check.r = 1 / (1 / 10k + 1 / 20k)
let check.p2 = 1 / (check.r * 2.5p)
let check.t0 = 1m * 100k * 1m * check.r
let check.a = 1 / check.p1^2 + 1 / check.p2^2
let check.b = 1 / (check.p1 * check.p2)^2
let check.w = sqrt((-check.a + sqrt(check.a^2 + 4 * check.b * (check.t0^2 - 1))) / (2 * check.b))
let check.expected = 180 - 180 / pi * (atan(check.w / check.p1) + atan(check.w / check.p2))


* The figures stand only if the method reproduces the check loop's margin
let check.measured = $checkmargin
let check.error = abs(check.measured - check.expected)
let dac_phase_margin_deg = $dacmargin
let servo_phase_margin_deg = $servomargin
echo "method check: expected $&check.expected deg, measured $&check.measured deg"
if check.error < 0.5
  echo "dac_phase_margin_deg = $&dac_phase_margin_deg"
  echo "servo_phase_margin_deg = $&servo_phase_margin_deg"
else
  echo "method check failed: no figures"
end
.endc
.end
