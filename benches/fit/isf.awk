# The crossings around each kick, less the two periods after it while the
# amplitude recovers, are fitted with one half period, one offset between rising
# and falling crossings and a jump, so that the slow drift of the floating band
# plates does not read as a phase step.

function abs(x) { return x < 0 ? -x : x }

# crossings from a cubic through the two samples on each side
function cubic(at,    value, i, j, term) {
  value = 0
  for (i = 0; i < 4; i++) {
    term = xs[i]
    for (j = 0; j < 4; j++) if (j != i) term *= (at - ts[j]) / (ts[i] - ts[j])
    value += term
  }
  return value
}

function solve(size,    k, m, j, factor, hold) {
  for (k = 1; k <= size; k++) {
    j = k
    for (m = k + 1; m <= size; m++) if (abs(matrix[m, k]) > abs(matrix[j, k])) j = m
    for (m = 1; m <= size; m++) { hold = matrix[k, m]; matrix[k, m] = matrix[j, m]; matrix[j, m] = hold }
    hold = vector[k]; vector[k] = vector[j]; vector[j] = hold
    for (j = k + 1; j <= size; j++) {
      factor = matrix[j, k] / matrix[k, k]
      for (m = k; m <= size; m++) matrix[j, m] -= factor * matrix[k, m]
      vector[j] -= factor * vector[k]
    }
  }
  for (k = size; k >= 1; k--) {
    result[k] = vector[k]
    for (m = k + 1; m <= size; m++) result[k] -= matrix[k, m] * result[m]
    result[k] /= matrix[k, k]
  }
}

FILENAME == kicks { kick[++kicks_count] = $1; next }

{
  for (i = 0; i < 3; i++) { ts[i] = ts[i + 1]; xs[i] = xs[i + 1] }
  ts[3] = $1; xs[3] = $2
  if (++samples >= 4 && (xs[1] > 0) != (xs[2] > 0)) {
    low = ts[1]; high = ts[2]
    for (step = 0; step < 40; step++) {
      middle = 0.5 * (low + high)
      if ((cubic(middle) > 0) == (xs[2] > 0)) high = middle; else low = middle
    }
    edge[++edges] = 0.5 * (low + high)
    falling[edges] = xs[2] < 0
  }
}

END {
  period = 2 * (edge[edges] - edge[edges - 6]) / 6
  kick[0] = -1; kick[kicks_count + 1] = 1
  for (k = 1; k <= kicks_count; k++) {
    for (i = 1; i <= 4; i++) { vector[i] = 0; for (j = 1; j <= 4; j++) matrix[i, j] = 0 }
    used = 0; sides = 0
    for (e = 1; e <= edges; e++) {
      side = -1
      if (edge[e] > kick[k - 1] + 2 * period && edge[e] < kick[k] && edge[e] > kick[k] - 3 * period) side = 0
      if (edge[e] > kick[k] + 2 * period && edge[e] < kick[k + 1]) side = 1
      if (side < 0) continue
      row[1] = 1; row[2] = e; row[3] = falling[e]; row[4] = side
      for (i = 1; i <= 4; i++) { vector[i] += row[i] * edge[e]; for (j = 1; j <= 4; j++) matrix[i, j] += row[i] * row[j] }
      used++; sides += side
      member[used] = e
    }
    if (sides < 2 || used - sides < 2) { printf "kick %d has too few crossings on a side\n", k > "/dev/stderr"; exit 1 }
    solve(4)
    for (n = 1; n <= used; n++) {
      e = member[n]
      residual = abs(edge[e] - result[1] - result[2] * e - result[3] * falling[e] - result[4] * (edge[e] > kick[k]))
      if (residual > scatter) scatter = residual
    }
    local = 2 * result[2]
    last_rise = -1
    for (e = 1; e <= edges; e++) if (!falling[e] && edge[e] < kick[k]) last_rise = edge[e]
    phase = (kick[k] + width / 2 - last_rise) / local
    phase -= int(phase)
    printf "%.6f %.6g\n", phase, -2 * 3.14159265358979 * result[4] / local / charge
    if (k == 1) first_period = local
  }
  printf "isf_period_s = %.6g\nisf_period_drift_s = %.4g\nisf_fit_scatter_s = %.4g\n", period, period - first_period, scatter >> report
}
