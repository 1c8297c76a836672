* sense amplifier offset of colslice, one mismatch sample

* SUPPLIES AND BITLINES
* .csparam hands vdd to the control block, which cannot read {vdd}
.csparam supply={vdd}
VDD vpwr 0 {vdd}
VBL bl 0 {vdd}
VBLB blb 0 {vdd}
VISO iso 0 pwl(0 0 1n 0 1.05n {vdd})
VSAE sae 0 pwl(0 0 1n 0 1.05n {vdd})

* WORD LINES LOW, PRECHARGE AND WRITE DRIVER OFF
XC bl blb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 q0 qb0 vpwr 0 0 0 0 iso sae sao saob out vpwr 0 colslice

* BISECTION OF V(BL) - V(BLB)
* A run in which the decision does not flip prints no offset_mv, which voids
* the sample.
.control
set num_threads=1
save v(sao) v(saob)
let span = supply / 2
let low = -span
let high = span
let point = 0
let low_decision = 0
let high_decision = 0
let flips = 1
let step = 0
while step lt 11 + 2
  if step eq 0
    let point = low
  end
  if step eq 1
    let point = high
  end
  if step gt 1
    let point = (low + high) / 2
  end
  alter vbl dc = supply - (abs(point) - point) / 2
  alter vblb dc = supply - (abs(point) + point) / 2
  tran 5p 3.05n
  let last = length(time) - 1
  let decision = v(sao)[last] - v(saob)[last]
  if step eq 0
    let low_decision = decision
  end
  if step eq 1
    let high_decision = decision
    if low_decision * high_decision ge 0
      let flips = 0
      break
    end
  end
  if step gt 1
    if decision * low_decision gt 0
      let low = point
    else
      let high = point
    end
  end
  let step = step + 1
end
if flips eq 1
  let offset_mv = 1000 * (low + high) / 2
  echo offset_mv = $&offset_mv
else
  echo the decision does not flip between -$&span V and $&span V
end
.endc

.end
