*------------------------------------------------------------------------------
* pm_point.inc  --  conditions of a stability setting's operating point
*------------------------------------------------------------------------------
* Included by pm.sp right after each ac, whose operating point keepopinfo
* keeps in the plot before it. The first ac of a setting (fresh is 1) reads
* the level-shifter states and the outputs there; pm.sp then returns to the
* ac plot. Needs core, c1, c3, gain, g, l, place, latch_total, miss_worst,
* and output_high and input_high from the setting at VREF + 1 V.
if $fresh = 1
  set fresh = 0
  setplot previous
  let latch_wrong = 0
  .include conditions.inc
  let total = $latch_total + latch_wrong
  set latch_total = "$&total"
  let output = v(out) - v(vref)
  let input = v(inp) - v(inn)
  if $l eq 1
    set output_high = "$&output"
    set input_high = "$&input"
  end
  if $l eq -1
    let closed = ($output_high - output)/($input_high - input)
    let miss = abs(20*log10(abs(closed)/$g))
    echo "# bridge $place gain $g: closed-loop DC gain $&closed"
    if miss gt $miss_worst
      set miss_worst = "$&miss"
    end
  end
end
