# ph0 and div edges are taken at half of the instantaneous vdd, ring edges at the
# zero crossing of each stage's pair

function cross(name, level, value,    time) {
  if (started && value > level && previous[name] <= previous_level[name]) {
    time = previous_t + (previous_level[name] - previous[name]) * (t - previous_t) / ((value - level) - (previous[name] - previous_level[name]))
    last[name] = time
    return time
  }
  return 0
}

function window(time) {
  if (time > low + settle && time < high) return "low"
  if (time > high + settle && time < stop) return "high"
  return ""
}

{
  t = $1; half = $7 / 2
  ring0 = cross("ring0", 0, $2)
  ring1 = cross("ring1", 0, $3)
  clock = cross("clock", half, $4)
  ph0 = cross("ph0", half, $5)
  div = cross("div", half, $6)
  if (clock && ("ring1" in last)) clock_delay = clock - last["ring1"]
  if (ph0 && ("ring0" in last) && window(ph0) != "") {
    w = window(ph0); ph0_sum[w] += ph0 - last["ring0"]; ph0_count[w]++
  }
  if (div && ("clock" in last) && clock_delay > 0 && window(div) != "") {
    w = window(div); div_sum[w] += div - last["clock"] + clock_delay; div_count[w]++
    divider_part[w] = div - last["clock"]
  }
  if (ring0 && window(ring0) != "") {
    w = window(ring0); if (!(w in first_edge)) first_edge[w] = ring0; last_edge[w] = ring0; ring_count[w]++
  }
  started = 1; previous_t = t
  previous["ring0"] = $2; previous_level["ring0"] = 0
  previous["ring1"] = $3; previous_level["ring1"] = 0
  previous["clock"] = $4; previous_level["clock"] = half
  previous["ph0"] = $5; previous_level["ph0"] = half
  previous["div"] = $6; previous_level["div"] = half
}

END {
  if (!ph0_count["low"] || !ph0_count["high"] || !div_count["low"] || !div_count["high"]) {
    print "an edge is missing in a vdd window" > "/dev/stderr"; exit 1
  }
  step = 0.04 * vdd
  ph0_low = ph0_sum["low"] / ph0_count["low"]; ph0_high = ph0_sum["high"] / ph0_count["high"]
  div_low = div_sum["low"] / div_count["low"]; div_high = div_sum["high"] / div_count["high"]
  printf "divider_delay %.6g\n", 0.5 * (div_low + div_high)
  printf "delay_supply_sensitivity_ph0 %.6g\n", (ph0_high - ph0_low) / step
  printf "delay_supply_sensitivity_div %.6g\n", (div_high - div_low) / step
  printf "restorer_delay_s = %.6g\ndivider_delay_from_clock_s = %.6g\n", 0.5 * (ph0_low + ph0_high), 0.5 * (divider_part["low"] + divider_part["high"]) >> report
  frequency = (ring_count["low"] - 1) / (last_edge["low"] - first_edge["low"])
  printf "ring_table_check_pct = %.4g\n", 100 * (frequency / target - 1) >> report
}
