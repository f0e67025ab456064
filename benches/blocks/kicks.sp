kicks: movement of Vctrl, vgain and vref during each ramp of the real cycle
.include corner.spice
.include ../../design/tda_core.spice
.include ../../design/tda_halves.spice
.include ../../design/tda_bias.spice
.include ../../design/tda_gain_dac.spice
.include ../../design/tda_pfd.spice
.include ../../design/tda_cp.spice
.include ../../design/tda_saff.spice
.include ../../design/tda_top.spice
.include ../../build/kit/buf_2.spice
.include ../../build/kit/dfxtp_1.spice

* gain code bits and the starting Vctrl, near lock at each corner
.param b2=0 b1=1 b0=1
.param vstart={vdd < 1.7 ? 0.90 : vdd > 1.9 ? 0.74 : 0.80}

vsupply vdd 0 {vdd}
ibias vdd_bias ibias 10u
vbias vdd_bias 0 {vdd}

* CLK 5 MHz, high 100 ns
vclock clk_source 0 PULSE(0 {vdd} 0 100p 100p 99.9n 200n)
rclock clk_source clk 200

* Input pairs 20 ns after each CLK rise, high 40 ns. Cycles 0 to 5 lock the loop at
* 0 ps; cycles 6 to 11 are measured at -50, 0, +50, -50, 0 and +50 ps (tB - tA).
VINA ina_source 0 PWL(0 0 20n 0 20.06n {vdd} 60n {vdd} 60.06n 0 220n 0 220.06n {vdd} 260n {vdd} 260.06n 0 420n 0 420.06n {vdd} 460n {vdd} 460.06n 0 620n 0 620.06n {vdd} 660n {vdd} 660.06n 0 820n 0 820.06n {vdd} 860n {vdd} 860.06n 0 1020n 0 1020.06n {vdd} 1060n {vdd} 1060.06n 0 1220.05n 0 1220.11n {vdd} 1260n {vdd} 1260.06n 0 1420n 0 1420.06n {vdd} 1460n {vdd} 1460.06n 0 1620n 0 1620.06n {vdd} 1660n {vdd} 1660.06n 0 1820.05n 0 1820.11n {vdd} 1860n {vdd} 1860.06n 0 2020n 0 2020.06n {vdd} 2060n {vdd} 2060.06n 0 2220n 0 2220.06n {vdd} 2260n {vdd} 2260.06n 0)
VINB inb_source 0 PWL(0 0 20n 0 20.06n {vdd} 60n {vdd} 60.06n 0 220n 0 220.06n {vdd} 260n {vdd} 260.06n 0 420n 0 420.06n {vdd} 460n {vdd} 460.06n 0 620n 0 620.06n {vdd} 660n {vdd} 660.06n 0 820n 0 820.06n {vdd} 860n {vdd} 860.06n 0 1020n 0 1020.06n {vdd} 1060n {vdd} 1060.06n 0 1220n 0 1220.06n {vdd} 1260n {vdd} 1260.06n 0 1420n 0 1420.06n {vdd} 1460n {vdd} 1460.06n 0 1620.05n 0 1620.11n {vdd} 1660n {vdd} 1660.06n 0 1820n 0 1820.06n {vdd} 1860n {vdd} 1860.06n 0 2020n 0 2020.06n {vdd} 2060n {vdd} 2060.06n 0 2220.05n 0 2220.11n {vdd} 2260n {vdd} 2260.06n 0)
rina ina_source ina 200
rinb inb_source inb 200

* controls through kit buffers: TRACK falls at the CLK fall of cycle 5
vtrack track_source 0 PWL(0 {vdd} 1100n {vdd} 1100.1n 0)
vn2 n2_source 0 {vdd*b2}
vn1 n1_source 0 {vdd*b1}
vn0 n0_source 0 {vdd*b0}
vhigh high_source 0 {vdd}
vlow low_source 0 0
xbtrack track_source 0 0 vdd vdd track sky130_fd_sc_hd__buf_2
xbn2 n2_source 0 0 vdd vdd n2 sky130_fd_sc_hd__buf_2
xbn1 n1_source 0 0 vdd vdd n1 sky130_fd_sc_hd__buf_2
xbn0 n0_source 0 0 vdd vdd n0 sky130_fd_sc_hd__buf_2
xbhigh high_source 0 0 vdd vdd high sky130_fd_sc_hd__buf_2
xblow low_source 0 0 vdd vdd low sky130_fd_sc_hd__buf_2

* bias, gain DAC at code n, reference DAC at code 2
xbias ibias low vbp vbn vdd 0 tda_bias
xgain n2 n1 n0 low vbp vgain vdd 0 tda_gain_dac
xreference 0 vdd 0 low vbp vref vdd 0 tda_gain_dac

* replica loop and comparator; TRACK low leaves Vctrl on the loop capacitor
xloop ref fb low track low low vbn vctrl vdd 0 tda_loop
xcomparator sfb sref srefb cmp cmpb vdd 0 tda_saff
xcore ina inb clk high high vctrl vgain vref vbp outa outb ref fb sref srefb sfb vdd 0 tda_core

* wire loads of the long nets, as in tda_top
cwire_vctrl vctrl 0 20f
cwire_vgain vgain 0 15f
cwire_vref vref 0 15f
cwire_vbp vbp 0 20f

* two flip-flop inputs on each output
xfa1 0 outa 0 0 vdd vdd qa1 sky130_fd_sc_hd__dfxtp_1
xfa2 0 outa 0 0 vdd vdd qa2 sky130_fd_sc_hd__dfxtp_1
xfb1 0 outb 0 0 vdd vdd qb1 sky130_fd_sc_hd__dfxtp_1
xfb2 0 outb 0 0 vdd vdd qb2 sky130_fd_sc_hd__dfxtp_1

.ic v(vctrl)={vstart}
.option reltol=1e-4
.control
set num_threads=1
let worst_vctrl = 0
let worst_vgain = 0
let worst_vref = 0
let failures = 0
foreach n 3 5
  if $n = 3
    alterparam b2 = 0
    alterparam b1 = 1
    alterparam b0 = 1
  else
    alterparam b2 = 1
    alterparam b1 = 0
    alterparam b0 = 1
  end
  reset
  save i(vsupply) v(vdd) v(clk) v(ina) v(inb) v(outa) v(outb) v(fb) v(ref) v(vctrl) v(vgain) v(vref)
  save v(xcore.xhalves.xa.is) v(xcore.xhalves.xa.ns) v(xcore.xhalves.xb.is) v(xcore.xhalves.xb.ns)
  save v(xcore.xhalves.xc.is) v(xcore.xhalves.xd.ns) v(xcore.xhalves.xa) v(xcore.xhalves.xc) v(xcore.vcascode)
  tran 1n 2400n
  write kicks_code_$n
  let half = vdd/2
  let k = 5
  while k < 12
    let t0 = k*200n
    let before = t0 - 0.5n
    * replica window: CLK rise to the later replica edge
    let edge.fb = -1
    let edge.ref = -1
    let stop = t0 + 15n
    meas tran edge.fb when v(fb)=half rise=1 from=$&t0 to=$&stop
    meas tran edge.ref when v(ref)=half rise=1 from=$&t0 to=$&stop
    * amplifying window: the first input edge to the later output edge
    let edge.ina = -1
    let edge.inb = -1
    let edge.outa = -1
    let edge.outb = -1
    let start = t0 + 19n
    let stop = t0 + 40n
    meas tran edge.ina when v(ina)=half rise=1 from=$&start to=$&stop
    meas tran edge.inb when v(inb)=half rise=1 from=$&start to=$&stop
    meas tran edge.outa when v(outa)=half rise=1 from=$&start to=$&stop
    meas tran edge.outb when v(outb)=half rise=1 from=$&start to=$&stop
    if edge.fb < 0 or edge.ref < 0 or edge.ina < 0 or edge.inb < 0 or edge.outa < 0 or edge.outb < 0
      echo "error: cycle $&k code $n: an edge was not found"
      let failures = failures + 1
    end
    let replica_end = edge.fb
    if edge.ref > edge.fb
      let replica_end = edge.ref
    end
    let pair_start = edge.ina
    if edge.inb < edge.ina
      let pair_start = edge.inb
    end
    let pair_end = edge.outa
    if edge.outb > edge.outa
      let pair_end = edge.outb
    end
    let tclk = t0
    foreach node vctrl vgain vref
      meas tran level.base find v($node) at=$&before
      meas tran level.rhi max v($node) from=$&tclk to=$&replica_end
      meas tran level.rlo min v($node) from=$&tclk to=$&replica_end
      meas tran level.phi max v($node) from=$&pair_start to=$&pair_end
      meas tran level.plo min v($node) from=$&pair_start to=$&pair_end
      let replica_move = (level.rhi - level.base)*1e3
      if level.base - level.rlo > level.rhi - level.base
        let replica_move = (level.rlo - level.base)*1e3
      end
      let pair_move = (level.phi - level.base)*1e3
      if level.base - level.plo > level.phi - level.base
        let pair_move = (level.plo - level.base)*1e3
      end
      echo "code $n cycle $&k $node: replica ramp $&replica_move mV, pair ramp $&pair_move mV"
      * steps left after the firings, for the record (not judged)
      let settled = t0 + 19n
      let after = t0 + 59n
      meas tran level.settled find v($node) at=$&settled
      meas tran level.after find v($node) at=$&after
      meas tran level.late min v($node) from=$&replica_end to=$&settled
      let replica_step = (level.settled - level.base)*1e3
      let replica_low = (level.late - level.base)*1e3
      let pair_step = (level.after - level.settled)*1e3
      echo "code $n cycle $&k $node: step after the replicas $&replica_step mV (lowest $&replica_low mV), after the pair $&pair_step mV"
      if k > 5
        let worst = abs(replica_move)
        if abs(pair_move) > worst
          let worst = abs(pair_move)
        end
        if worst > worst_$node
          let worst_$node = worst
        end
      end
    end
    let k = k + 1
  end
  * supply of the whole bench over the measured cycles, for the record (not judged)
  meas tran supply.current avg i(vsupply) from=1200n to=2400n
  let supply_uw = -supply.current*vdd[0]*1e6
  echo "code $n: bench supply $&supply_uw uW"
end
if failures > 0
  echo "error: $&failures cycles without their edges"
  quit 1
end
echo "kicks_vctrl_mv = $&worst_vctrl"
echo "kicks_vgain_mv = $&worst_vgain"
echo "kicks_vref_mv = $&worst_vref"
.endc
.end
