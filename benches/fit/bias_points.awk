# ring node voltages through one unkicked period, and the impulse sensitivity at
# each instant when the kicks were run, as vectors for the noise deck

# compose would read a minus sign between two values as a subtraction
function number(x) { return x < 0 ? sprintf(" (%.6g)", x) : sprintf(" %.6g", x) }

FILENAME == sensitivity { phase[++samples] = $1; value[samples] = $2; next }

{
  t = $1; x = $2
  if (started && x > 0 && previous_x <= 0) {
    crossing = previous_t + previous_x * (t - previous_t) / (previous_x - x)
    rises++
    if (rises == rise) start = crossing
    if (rises == rise + 1) stop = crossing
  }
  if (started && rises >= rise && rises < rise + 2) {
    lines++
    time_at[lines] = t
    for (column = 3; column <= 10; column++) level[lines, column] = $column
  }
  started = 1
  previous_t = t; previous_x = x
}

END {
  if (stop <= start) { print "no clean period before the first kick" > "/dev/stderr"; exit 1 }
  period = stop - start
  names = "p0 n0 p1 n1 p2 n2 p3 n3"
  split(names, name, " ")
  k = 1
  for (j = 0; j < points; j++) {
    at = start + j * period / points
    while (k < lines - 1 && time_at[k + 1] < at) k++
    share = (at - time_at[k]) / (time_at[k + 1] - time_at[k])
    for (column = 3; column <= 10; column++)
      list[column] = list[column] number(level[k, column] + share * (level[k + 1, column] - level[k, column]))

    # impulse sensitivity at this phase, from its neighbours on the circle, where
    # the kicks were run
    if (!samples) continue
    x = j / points
    below = 0; above = 0
    for (s = 1; s <= samples; s++) {
      if (phase[s] <= x && (below == 0 || phase[s] > phase[below])) below = s
      if (phase[s] > x && (above == 0 || phase[s] < phase[above])) above = s
    }
    if (below == 0) for (s = 1; s <= samples; s++) if (below == 0 || phase[s] > phase[below]) below = s
    if (above == 0) for (s = 1; s <= samples; s++) if (above == 0 || phase[s] < phase[above]) above = s
    a = phase[below]; b = phase[above]
    if (a > x) a -= 1
    if (b < x) b += 1
    h = b > a ? value[below] + (x - a) / (b - a) * (value[above] - value[below]) : value[below]
    sensitivity_list = sensitivity_list number(h)
  }
  print ".control"
  print "setplot const"
  for (column = 3; column <= 10; column++) print "compose bias_" name[column - 2] " values" list[column]
  if (samples) print "compose sensitivity values" sensitivity_list
  print ".endc"
}
