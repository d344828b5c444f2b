# The down and up ramps are averaged, so that the current into the capacitance
# on vddr cancels, and so does the lag of the ring behind its supply.

function abs(x) { return x < 0 ? -x : x }

# value of column at volts along one ramp, or "none" more than a spacing beyond it
function along(code, way, volts, column,    k, n, a, b) {
  n = count[code, way]
  if (n < 4) return "none"
  for (k = 1; k < n; k++)
    if ((volts - sample[code, way, k, "v"]) * (volts - sample[code, way, k + 1, "v"]) <= 0) break
  if (k == n) k = abs(volts - sample[code, way, 1, "v"]) < abs(volts - sample[code, way, n, "v"]) ? 1 : n - 1
  a = sample[code, way, k, "v"]; b = sample[code, way, k + 1, "v"]
  if ((volts - a) * (volts - b) > 0 && abs(volts - a) > 1.5 * abs(b - a) && abs(volts - b) > 1.5 * abs(b - a))
    return "none"
  return sample[code, way, k, column] + (volts - a) / (b - a) * (sample[code, way, k + 1, column] - sample[code, way, k, column])
}

function record(start, stop, volts, amps,    code, way, n, k) {
  for (k = 1; k <= holds; k++)
    if (start >= hold_start[k] && stop <= hold_stop[k]) {
      hold_count[k]++
      hold_f[k] += 1 / (stop - start)
      hold_i[k] += amps / (stop - start)
    }
  for (code in down) {
    way = ""
    if (start >= down[code] && stop <= low[code]) way = "down"
    if (start >= low[code] && stop <= up[code]) way = "up"
    if (way == "") continue
    n = ++count[code, way]
    sample[code, way, n, "v"] = volts / (stop - start)
    sample[code, way, n, "f"] = 1 / (stop - start)
    sample[code, way, n, "i"] = amps / (stop - start)
  }
}

FILENAME == schedule && $1 == "ramp" { down[$2] = $3; low[$2] = $4; up[$2] = $5; next }
FILENAME == schedule && $1 == "level" { holds++; hold_code[holds] = $2; hold_start[holds] = $3; hold_stop[holds] = $4; hold_volts[holds] = $5; next }

# running integrals of vddr and its current, read at every zero crossing
{
  t = $1; x = $2; v = $3; i = $4
  if (started) {
    if ((x > 0) != (previous_x > 0)) {
      crossing = previous_t + previous_x * (t - previous_t) / (previous_x - x)
      share = (crossing - previous_t) / (t - previous_t)
      vc = previous_v + share * (v - previous_v)
      ic = previous_i + share * (i - previous_i)
      sv_c = sv + 0.5 * (previous_v + vc) * (crossing - previous_t)
      si_c = si + 0.5 * (previous_i + ic) * (crossing - previous_t)
      edge = x > 0 ? "rise" : "fall"
      if (edge in last) record(last[edge], crossing, sv_c - last_sv[edge], si_c - last_si[edge])
      last[edge] = crossing; last_sv[edge] = sv_c; last_si[edge] = si_c
    }
    sv += 0.5 * (previous_v + v) * (t - previous_t)
    si += 0.5 * (previous_i + i) * (t - previous_t)
  }
  started = 1
  previous_t = t; previous_x = x; previous_v = v; previous_i = i
}

# samples sorted along each ramp, since the two edge streams interleave
function order(code, way,    n, j, k, column, hold) {
  n = count[code, way]
  for (j = 2; j <= n; j++)
    for (k = j; k > 1 && (sample[code, way, k, "v"] - sample[code, way, k - 1, "v"]) * (way == "down" ? -1 : 1) < 0; k--)
      for (column = 1; column <= 3; column++) {
        name = column == 1 ? "v" : column == 2 ? "f" : "i"
        hold = sample[code, way, k, name]; sample[code, way, k, name] = sample[code, way, k - 1, name]; sample[code, way, k - 1, name] = hold
      }
}

END {
  points = split(fractions, fraction, " ")
  for (j = 1; j <= points; j++) grid[j] = fraction[j] * vdd
  fewest = 1e9
  for (code in down) {
    order(code, "down"); order(code, "up")
    if (count[code, "down"] < fewest) fewest = count[code, "down"]
    if (count[code, "up"] < fewest) fewest = count[code, "up"]
    for (j = 1; j <= points; j++) {
      fd = along(code, "down", grid[j], "f"); fu = along(code, "up", grid[j], "f")
      id = along(code, "down", grid[j], "i"); iu = along(code, "up", grid[j], "i")
      if (fd == "none" || fu == "none") {
        printf "band %d has no samples near %.4g V\n", code, grid[j] > "/dev/stderr"
        failed = 1
        continue
      }
      f[code, j] = 0.5 * (fd + fu)
      current[code, j] = 0.5 * (id + iu)
      if (abs(fd - fu) / f[code, j] > direction) direction = abs(fd - fu) / f[code, j]
    }
  }
  if (failed) exit 1

  for (band = 0; band < 16; band++) {
    if (!(band in down)) { printf "band %d was not measured\n", band > "/dev/stderr"; exit 1 }
    frequencies = "ring_frequency_" band
    currents = "ring_current_" band
    for (j = 1; j <= points; j++) {
      frequencies = frequencies sprintf(" %.6g", f[band, j])
      currents = currents sprintf(" %.6g", current[band, j])
    }
    table[band] = frequencies "\n" currents
  }

  # a code held at a grid voltage checks the ramps
  for (k = 1; k <= holds; k++) {
    for (j = 1; j <= points; j++) if (abs(grid[j] - hold_volts[k]) < 1e-6) break
    if (j > points || !hold_count[k]) { print "the held check is off the grid or has no whole period" > "/dev/stderr"; exit 1 }
    printf "ring_hold_check_frequency_pct = %.4g\n", 100 * (f[hold_code[k], j] * hold_count[k] / hold_f[k] - 1) >> report
    printf "ring_hold_check_current_pct = %.4g\n", 100 * (current[hold_code[k], j] * hold_count[k] / hold_i[k] - 1) >> report
  }

  line = "ring_vddr"
  for (j = 1; j <= points; j++) line = line sprintf(" %.6g", grid[j])
  print line
  for (band = 0; band < 16; band++) print table[band]

  # linear interpolation of the measured bands against every sample inside the grid
  for (code in down)
    for (way = 0; way < 2; way++) {
      name = way ? "up" : "down"
      for (k = 1; k <= count[code, name]; k++) {
        volts = sample[code, name, k, "v"]
        for (j = 1; j < points; j++) if (volts >= grid[j] && volts <= grid[j + 1]) break
        if (j == points) continue
        model = f[code, j] + (volts - grid[j]) / (grid[j + 1] - grid[j]) * (f[code, j + 1] - f[code, j])
        error = abs(model - sample[code, name, k, "f"]) / sample[code, name, k, "f"]
        if (error > interpolation) interpolation = error
      }
    }
  printf "ring_ramp_lag_pct = %.4g\n", 50 * direction >> report
  printf "ring_interpolation_error_pct = %.4g\n", 100 * interpolation >> report
  printf "ring_samples_fewest = %d\n", fewest >> report
}
