# Each offset cycle is paired with the coincident cycle after it, so that the
# pump's tail is counted with the pulse that caused it. Cycles 1 and 2 of the
# warm-up are the coincident pair that the others are compared with.

function crossing(name, value, level, rising,    time) {
  if (started && (rising ? previous[name] < level && value >= level : previous[name] >= level && value < level)) {
    time = previous_t + (level - previous[name]) * (t - previous_t) / (value - previous[name])
    return time
  }
  return -1
}

function mark(table, time) {
  if (time >= 0) table[int(time / period)] = time
}

BEGIN {
  while ((getline line < schedule) > 0) {
    split(line, item, " ")
    role[item[1]] = item[2]; nominal[item[1]] = item[3]
  }
  half = vdd / 2
}

{
  t = $1; u = $4 - $5; i = $6
  if (!started) {
    idle = i
    if ($4 > half || $5 > half) { print "up or dn is high at the operating point" > "/dev/stderr"; failed = 1; exit 1 }
  } else {
    middle = (t + previous_t) / 2; k = int(middle / period); dt = t - previous_t
    flow = (i + previous["i"]) / 2 * dt
    drive = (u + previous["u"]) / 2 * dt
    charge[k] += flow; charge_moment[k] += flow * (middle - k * period)
    input[k] += drive; input_moment[k] += drive * (middle - k * period)
  }
  mark(ref_edge, crossing("ref", $2, half, 1))
  mark(div_edge, crossing("div", $3, half, 1))
  mark(up_rise, crossing("up", $4, half, 1))
  mark(up_fall, crossing("up", $4, half, 0))
  mark(dn_rise, crossing("dn", $5, half, 1))
  mark(dn_fall, crossing("dn", $5, half, 0))
  started = 1; previous_t = t
  previous["ref"] = $2; previous["div"] = $3; previous["up"] = $4; previous["dn"] = $5
  previous["i"] = i; previous["u"] = u
}

END {
  if (failed) exit 1
  base = charge[1] + charge[2]
  base_moment = charge_moment[1] + charge_moment[2] + period * charge[2]
  base_input = input[1] + input[2]
  base_input_moment = input_moment[1] + input_moment[2] + period * input[2]
  printf "idle %d %.6g\n", code, idle
  printf "edges %d %.6g %.6g %.6g\n", code, up_fall[2] - up_rise[2], up_rise[2] - ref_edge[2], dn_rise[2] - div_edge[2]
  for (c = 0; c in role; c++) {
    if (role[c] != "offset") continue
    if (!(c in ref_edge) || !(c in div_edge)) { print "an edge of cycle " c " is missing" > "/dev/stderr"; exit 1 }
    offset = div_edge[c] - ref_edge[c]
    pair = charge[c] + charge[c + 1]
    printf "charge %d %.6g %.6g %.6g\n", code, nominal[c], offset, pair - charge[2] - idle * period
    tail = (charge[c + 1] - charge[2]) / (pair - base)
    if (nominal[c] ^ 2 >= (150e-12) ^ 2 && (largest == "" || tail ^ 2 > largest ^ 2)) largest = tail
    if (nominal[c] ^ 2 >= (49e-12) ^ 2 && nominal[c] ^ 2 <= (51e-12) ^ 2) {
      moment = charge_moment[c] + charge_moment[c + 1] + period * charge[c + 1]
      input_pair = input[c] + input[c + 1]
      input_pair_moment = input_moment[c] + input_moment[c + 1] + period * input[c + 1]
      delay = (moment - base_moment) / (pair - base) - (input_pair_moment - base_input_moment) / (input_pair - base_input)
      printf "pole %d %.6g %.6g\n", code, nominal[c], 1 / (2 * 3.14159265358979 * delay)
    }
  }
  if (largest == "") { print "no offset of 150 ps or more for the tail" > "/dev/stderr"; exit 1 }
  printf "tail %d %.6g\n", code, largest
}
