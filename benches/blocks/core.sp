core transfer near zero input: dTout against dTin at codes 1, 3 and 5
.include corner.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice
.include ../../design/tda_top.spice
.param ncode=3 dlya=0 dlyb=0 shift=0

VDD vdd 0 {vdd}

* Bias fixture: one starve unit per bias at the lock currents, each under a
* quarter-size copy of its group's cascode on the core's VCASCODE, so that its drain
* sits where the starve drains sit (a plain diode's drain sat at VGS, about 0.85 V,
* and moved the gain at code 5 from -0.7% to +2.1%, tt)
IVBP vbp 0 5u
XPB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2
IVC vdd vctrl 10u
XKC vctrl vcascode dcd 0 sky130_fd_pr__nfet_01v8 W=2 L=0.6
XDC dcd vctrl dcf 0 sky130_fd_pr__nfet_01v8 W=5 L=4
XDCF dcf vdd 0 0 sky130_fd_pr__nfet_01v8 W=5 L=0.5
CVC vctrl 0 3p
IVG vdd vgain {ncode*5u}
XKG vgain vcascode dgd 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6
XDG dgd vgain 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVG vgain 0 0.5p
IVR vdd vref 10u
XKR vref vcascode drd 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6
XDR drd vref 0 0 sky130_fd_pr__nfet_01v8 W=5 L=4
CVR vref 0 0.5p

* inputs through 200 ohm with 60 ps edges
VINA ina0 0 PULSE(0 {vdd} {2n+dlya+shift} 60p 60p 4n 10n)
VINB inb0 0 PULSE(0 {vdd} {2n+dlyb+shift} 60p 60p 4n 10n)
RINA ina0 ina 200
RINB inb0 inb 200
VCLK clk 0 PULSE(0 {vdd} 2n 60p 60p 4n 10n)

XDUT ina inb clk vdd vdd vctrl vgain vref vbp vcascode outa outb ref fb sref srefb sfb vdd 0 tda_amplifier

* two flip-flop inputs on each output
XFA1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
XFA2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
XFB1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
XFB2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1
.include ../../build/kit/dfxtp_1.spice

* A 4 ps largest step holds dTout to 0.04 ps (resolution_ps below, tt); with only the
* default 10 ps step, dTout at +2 ps spread over 1 ps as the inputs moved by 0 to 5 ps.
.option reltol=1e-4
.control
set num_threads=1
compose magnitudes values 100 75 50 25 20 10 5 2 1 0 1 2 5 10 20 25 50 75 100
let inputs = magnitudes
let j = 0
while j < 9
  let inputs[j] = -magnitudes[j]
  let j = j + 1
end
let codes = vector(3)
compose codes values 1 3 5
let outputs = vector(57)
let currents_ic = vector(3)
let currents_in = vector(3)
let failures = 0
* made before the first run, so that they stay visible from every run's plot
let worst_spread = 0
let lowest = 0
let highest = 0
let k = 0
foreach n 1 3 5
  alterparam ncode = $n
  let j = 0
  while j < 19
    let da = 0
    let db = 0
    if inputs[j] < 0
      let da = -inputs[j]*1e-12
    else
      let db = inputs[j]*1e-12
    end
    alterparam dlya = $&da
    alterparam dlyb = $&db
    reset
    save all @m.xdut.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalves.xa.xic2.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xhalves.xa.xic3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalves.xa.xic4.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xhalves.xa.xnc1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalves.xa.xnc2.msky130_fd_pr__nfet_01v8[id]
    + @m.xdut.xhalves.xa.xnc3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xhalves.xa.xnc4.msky130_fd_pr__nfet_01v8[id]
    tran 10p 7n 0 4p
    let half = vdd/2
    let edge.outa = -1
    let edge.outb = -1
    meas tran edge.ina when v(ina)=half rise=1
    meas tran edge.inb when v(inb)=half rise=1
    meas tran edge.outa when v(outa)=half rise=1
    meas tran edge.outb when v(outb)=half rise=1
    if edge.outa < 0 or edge.outb < 0
      echo "error: code $n input $&j: an output edge was not found"
      let failures = failures + 1
    end
    * DC currents of half A's starve groups before the edges, where the ramp will see them
    if j = 0
      let group.ic = @m.xdut.xhalves.xa.xic1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xic2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xic3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xic4.msky130_fd_pr__nfet_01v8[id]
      let group.in = @m.xdut.xhalves.xa.xnc1.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xnc2.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xnc3.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xhalves.xa.xnc4.msky130_fd_pr__nfet_01v8[id]
      meas tran current.ic find group.ic at=1.9n
      meas tran current.in find group.in at=1.9n
      let currents_ic[k/19] = current.ic
      let currents_in[k/19] = current.in
    end
    let din = (edge.inb - edge.ina)*1e12
    let dout = (edge.outb - edge.outa)*1e12
    let outputs[k] = dout
    echo "code $n din $&din dout $&dout"
    let k = k + 1
    let j = j + 1
  end
end
* least-squares gain over +-25..100 ps, and the step at zero from the branch fits
let k = 0
foreach n 1 3 5
  let g = 1 + $n/2
  let sx = 0
  let sy = 0
  let sxx = 0
  let sxy = 0
  foreach j 0 1 2 3 15 16 17 18
    let x = inputs[$j]
    let y = outputs[k+$j]
    let sx = sx + x
    let sy = sy + y
    let sxx = sxx + x*x
    let sxy = sxy + x*y
  end
  let slope = (8*sxy - sx*sy)/(8*sxx - sx*sx)
  let error = (slope/g - 1)*100
  let step = ((outputs[k+16] - slope*50) - (outputs[k+2] + slope*50))/2
  let local = (outputs[k+11] - outputs[k+7])/(inputs[11] - inputs[7])
  let local_error = (local/g - 1)*100
  echo "gain_error_pct_code$n = $&error"
  echo "step_ps_code$n = $&step"
  echo "local_slope_error_pct_code$n = $&local_error"
  * Gain terms. A slope and a step fitted together give the conversion against
  * 1 + In/Ic of the DC currents; the plain slope less that slope is what the step adds
  * to a least-squares gain over these inputs, as in the whole-circuit benches.
  let sxs = 0
  let sys = 0
  foreach j 0 1 2 3 15 16 17 18
    let sxs = sxs + abs(inputs[$j])
    let sys = sys + inputs[$j]/abs(inputs[$j])*outputs[k+$j]
  end
  let pure = (8*sxy - sxs*sys)/(8*sxx - sxs*sxs)
  let ideal = 1 + currents_in[k/19]/currents_ic[k/19]
  let conversion = (pure/ideal - 1)*100
  let step_term = (slope - pure)/g*100
  echo "conversion_term_pct_code$n = $&conversion"
  echo "step_term_pct_code$n = $&step_term"
  let k = k + 19
end
* Timing resolution of this bench: the spread of dTout for one input when both input
* edges move together by fractions of the time step, at code 3 and 0 and +2 ps. The
* local slope over -2 to +2 ps at G = 2.5 must hold to 3%, which is 0.3 ps of dTout.
alterparam ncode = 3
foreach din 0 2
  let lowest = 1e6
  let highest = -1e6
  foreach offset 0 0.37 0.81 1.53 2.29 4.66
    let db = $din*1e-12
    let sh = $offset*1e-12
    alterparam dlya = 0
    alterparam dlyb = $&db
    alterparam shift = $&sh
    reset
    tran 10p 7n 0 4p
    let half = vdd/2
    let edge.outa = -1
    let edge.outb = -1
    meas tran edge.ina when v(ina)=half rise=1
    meas tran edge.inb when v(inb)=half rise=1
    meas tran edge.outa when v(outa)=half rise=1
    meas tran edge.outb when v(outb)=half rise=1
    if edge.outa < 0 or edge.outb < 0
      echo "error: resolution run $din $offset: an output edge was not found"
      let failures = failures + 1
    end
    let dout = (edge.outb - edge.outa)*1e12
    echo "resolution din $din shift $offset ps dout $&dout"
    if dout < lowest
      let lowest = dout
    end
    if dout > highest
      let highest = dout
    end
  end
  if highest - lowest > worst_spread
    let worst_spread = highest - lowest
  end
end
echo "resolution_ps = $&worst_spread"
if failures > 0
  echo "error: $&failures runs without their output edges"
  quit 1
end
.endc
.end
