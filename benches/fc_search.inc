* Vc for fc = target, bisection on the awake AC response
* The including deck sets the variable target (Hz) in a control block before
* this one, and reads vtune after it.
.control
set lo = 0.8
op
let supply = v(vdd)
set hi = "$&supply"
repeat 14
  let middle = ($lo + $hi) / 2
  set vtune = "$&middle"
  alter vvc dc = $vtune
  ac dec 40 1k 1meg
  let response = db(v(outp) - v(outn))
  meas ac g0 find response at=1k
  let level = g0 - 3.0103
  meas ac fc when response=$&level fall=1
  if fc < $target
    set lo = "$vtune"
  else
    set hi = "$vtune"
  end
  set fcfound = "$&fc"
  destroy
end
let miss = abs($fcfound / $target - 1)
if miss > 0.005
  echo "error: fc search for $target Hz ended at $fcfound Hz"
  quit 1
end
echo "vc_tuned_v = $vtune"
.endc
