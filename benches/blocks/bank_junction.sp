bank gate junctions: p+ of the leak, reset and compensation pfets against the n+ drain
.param vcm=0.35 cgate=1.5p
.csparam cgate={cgate}

* The currents at 45 mV are attoamps at -20 C, below what ngspice resolves, so
* each side is fitted as Is (exp(x / n UT) - 1) from two forward points at 150
* and 250 mV and evaluated at 45 mV from the fit.
.option gmin=1e-30 abstol=1e-30 reltol=1e-6 vntol=1e-12 itl1=20000

vsup vdd 0 {vdd}
vvc vc 0 1.2
vp gp vc 0
vn gn vc 0

* p+ side: the three pfets of one gate, as in qfg_gate after the release
xleak gp vdd vc vc sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xreset gp vdd vc vc sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdummy gp 0 gp vc sky130_fd_pr__pfet_01v8_lvt w=0.7 l=1 ad=0.2 as=0.2 pd=1.98 ps=1.98

* n+ side: the off nfet in its isolated p-well
xdn gn 0 vc vc sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.control
set num_threads=1
foreach vtune 1.15 1.2 1.25 1.3
  alter vvc dc = $vtune

  * forward points, p+ with the gate above vc, n+ with it below
  alter vp dc = 0.15
  alter vn dc = -0.15
  op
  let current = -i(vp)
  set p1 = "$&current"
  let current = i(vn)
  set n1 = "$&current"
  destroy
  alter vp dc = 0.25
  alter vn dc = -0.25
  op
  let current = -i(vp)
  set p2 = "$&current"
  let current = i(vn)
  set n2 = "$&current"
  destroy
  let p1 = $p1
  let n1 = $n1
  let p2 = $p2
  let n2 = $n2
  if p1 <= 0 or n1 <= 0 or p2 <= p1 or n2 <= n1
    echo "error: forward currents out of order at Vc $vtune"
    quit 1
  end

  * fits and the currents at 45 mV
  let slope_p = 0.1 / ln(p2 / p1)
  let slope_n = 0.1 / ln(n2 / n1)
  let is_p = p1 / exp(0.15 / slope_p)
  let is_n = n1 / exp(0.15 / slope_n)
  let ip45 = is_p * (exp(0.045 / slope_p) - 1)
  let in45 = is_n * (exp(0.045 / slope_n) - 1)
  let ratio = in45 / ip45
  let mv_p = slope_p * 1000
  let mv_n = slope_n * 1000
  echo "Vc $vtune: p+ Is $&is_p A, n UT $&mv_p mV; n+ Is $&is_n A, n UT $&mv_n mV"
  echo "junction_ratio = $&ratio"

  * small-signal conductance at zero and the high-pass corner of an R1 gate
  * (cgate from bank_gatecap)
  let conductance = is_p / slope_p + is_n / slope_n
  let corner = conductance / (2 * pi * cgate)
  echo "high_pass_hz = $&corner"
end
.endc
.end
