bias and wake: supply ramps with pd held low
.include cells/bias.spice
.include cells/wake.spice

.param tramp = 100u
.csparam vfinal = {vdd}

* vdd ramps from 0, the reference is drawn from it
vsup vdd 0 pwl(0 0 {tramp} {vdd})
vpd spd 0 0
rpd spd pd 1k
bib vdd ibias i = {1u} * min(max(1 - v(spd) / {vdd}, 0), 1)
rib vdd ibias 100meg

xb ibias pdi pd_b ib1 ib2 itim bias_ok vdd 0 bias
xw pd bias_ok itim rst_b tap_in tap_fb pdi pd_b vdd 0 wake

* OTA diode loads
xl1 ib1 ib1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xl2 ib2 ib2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring and gate loads in the macro
crst rst_b 0 100f
cpdi pdi 0 100f
cpdb pd_b 0 100f
cok bias_ok 0 20f

.control
set num_threads=1
save v(vdd) v(rst_b) v(bias_ok) v(xw.tcap)
set fail = 0
foreach ramp 100u 1m
  alterparam tramp = $ramp
  reset
  let tr = $ramp
  let tstop = tr + 30u
  tran 10n $&tstop 0 50n

  * released means rst_b above half of the present vdd, once vdd is above 0.3 V
  let rel = (v(rst_b) gt 0.5 * v(vdd)) * (v(vdd) gt 0.3)
  let okv = (v(bias_ok) gt 0.5 * v(vdd)) * (v(vdd) gt 0.3)
  meas tran trel when rel=0.5 rise=1
  meas tran tok when okv=0.5 rise=1
  meas tran vrel find v(vdd) at=trel
  meas tran vok find v(vdd) at=tok
  let after_us = (trel - tr) * 1e6
  if tr < 200u
    echo "ramp100_vdd_ok = $&vok"
    echo "ramp100_vdd_release = $&vrel"
    echo "ramp100_after_us = $&after_us"
  else
    echo "ramp1m_vdd_ok = $&vok"
    echo "ramp1m_vdd_release = $&vrel"
    echo "ramp1m_after_us = $&after_us"
  end
end
.endc
.end
