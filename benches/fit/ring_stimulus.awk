# The ramps slow down as the frequency falls, so that every part of the range
# gets a like number of periods. The codes go in Gray order, one bit a step,
# because a bit switched off leaves its capacitor's plate floating, and the plate
# takes some 50 ns to charge up.

function switch_to(code,    bit, next_level) {
  for (bit = 0; bit < 4; bit++) {
    next_level = int(code / 2 ^ bit) % 2
    if (next_level != level[bit])
      band[bit] = band[bit] sprintf(" %.6g %.6g %.6g %.6g", t, level[bit] * vdd, t + edge, next_level * vdd)
    level[bit] = next_level
  }
}

BEGIN {
  top = 0.875 * vdd; bottom = 0.51 * vdd; knee = 0.4 * vdd; edge = 50e-12; pieces = 6
  ratio = (top - knee) / (bottom - knee)
  count = split(codes, code, " ")
  for (bit = 0; bit < 4; bit++) {
    level[bit] = int(code[1] / 2 ^ bit) % 2
    band[bit] = sprintf("0 %.6g", level[bit] * vdd)
  }
  supply = sprintf("0 %.6g", top)
  t = 0
  for (c = 1; c <= count; c++) {
    period = scale * (1 + 0.25 * code[c])
    switch_to(code[c])
    down = t + (c == 1 ? first_settle : 3) * period
    span = periods * period
    low = down + span
    up = low + span
    supply = supply sprintf(" %.6g %.6g", down, top)
    for (p = 1; p <= pieces; p++)
      supply = supply sprintf(" %.6g %.6g", down + p * span / pieces, knee + (top - knee) * ratio ^ (-p / pieces))
    for (p = 1; p <= pieces; p++)
      supply = supply sprintf(" %.6g %.6g", low + p * span / pieces, knee + (bottom - knee) * ratio ^ (p / pieces))
    printf "ramp %d %.6g %.6g %.6g\n", code[c], down, low, up > schedule
    t = up
  }
  volts = check_fraction * vdd
  supply = supply sprintf(" %.6g %.6g %.6g %.6g", t, top, t + edge, volts)
  start = t + 4 * period
  t = start + 6 * period
  printf "level %d %.6g %.6g %.6g\n", code[count], start, t, volts > schedule
  printf "vsupply supply 0 pwl(%s %.6g %.6g)\n", supply, t, volts
  for (bit = 0; bit < 4; bit++) printf "vband%d bandsource%d 0 pwl(%s)\n", bit, bit, band[bit]
  printf ".param tstop=%.6g\n", t
}
