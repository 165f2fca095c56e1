*------------------------------------------------------------------------------
* conditions.inc  --  level-shifter states after an operating point
*------------------------------------------------------------------------------
* Control lines, included right after an op. The deck sets the variables
* core (path of kakia_core), gain, c1 and c3, and starts latch_wrong at 0;
* every level-shifter output away from the level its pin sets adds one.
let rail = v(avdd)
foreach pin 2 4 7 10
  let expect = $pin eq $gain
  let level = v({$core}.g{$pin}h)
  let latch_wrong = latch_wrong + expect*(level lt rail - 0.3) + (1 - expect)*(level gt 0.3)
end
foreach bit 5 4 3 2 1 0
  let expect = floor($c1/2^$bit) - 2*floor($c1/2^($bit + 1))
  let level = v({$core}.t1h{$bit})
  let latch_wrong = latch_wrong + expect*(level lt rail - 0.3) + (1 - expect)*(level gt 0.3)
end
foreach bit 4 3 2 1 0
  let expect = floor($c3/2^$bit) - 2*floor($c3/2^($bit + 1))
  let level = v({$core}.t3h{$bit})
  let latch_wrong = latch_wrong + expect*(level lt rail - 0.3) + (1 - expect)*(level gt 0.3)
end
