function abs(x) { return x < 0 ? -x : x }
function atan2_unwrapped(y, x, previous,    angle) {
  angle = atan2(y, x)
  while (angle - previous > 3.14159265358979) angle -= 2 * 3.14159265358979
  while (angle - previous < -3.14159265358979) angle += 2 * 3.14159265358979
  return angle
}

# admittance G + jwC2 + jwC1/(1 + jw tau): linear in G, C1 and C2 for a given tau,
# solved by weighted least squares; returns the largest relative misfit
function filter_fit(tau,    i, w, p, q, r, s, weight, a, b, c, k, m, n, d, misfit, worst) {
  for (k = 1; k <= 3; k++) { rhs[k] = 0; for (m = 1; m <= 3; m++) normal[k, m] = 0 }
  for (i = 1; i <= fits; i++) {
    w = 2 * 3.14159265358979 * fit_f[i]
    d = 1 + w * w * tau * tau
    weight = 1 / (fit_re[i] ^ 2 + fit_im[i] ^ 2)
    # real row: G + C1 w^2 tau / d; imaginary row: C2 w + C1 w / d
    row_re[1] = 1; row_re[2] = w * w * tau / d; row_re[3] = 0
    row_im[1] = 0; row_im[2] = w / d; row_im[3] = w
    for (k = 1; k <= 3; k++) {
      rhs[k] += weight * (row_re[k] * fit_re[i] + row_im[k] * fit_im[i])
      for (m = 1; m <= 3; m++) normal[k, m] += weight * (row_re[k] * row_re[m] + row_im[k] * row_im[m])
    }
  }
  solve3()
  worst = 0
  for (i = 1; i <= fits; i++) {
    w = 2 * 3.14159265358979 * fit_f[i]
    d = 1 + w * w * tau * tau
    p = solution[1] + solution[2] * w * w * tau / d - fit_re[i]
    q = solution[3] * w + solution[2] * w / d - fit_im[i]
    misfit = sqrt((p * p + q * q) / (fit_re[i] ^ 2 + fit_im[i] ^ 2))
    if (misfit > worst) worst = misfit
  }
  return worst
}

function solve3(    k, m, j, factor, hold) {
  for (k = 1; k <= 3; k++) { for (m = 1; m <= 3; m++) a3[k, m] = normal[k, m]; b3[k] = rhs[k] }
  for (k = 1; k <= 3; k++) {
    j = k
    for (m = k + 1; m <= 3; m++) if (abs(a3[m, k]) > abs(a3[j, k])) j = m
    for (m = 1; m <= 3; m++) { hold = a3[k, m]; a3[k, m] = a3[j, m]; a3[j, m] = hold }
    hold = b3[k]; b3[k] = b3[j]; b3[j] = hold
    for (j = k + 1; j <= 3; j++) {
      factor = a3[j, k] / a3[k, k]
      for (m = k; m <= 3; m++) a3[j, m] -= factor * a3[k, m]
      b3[j] -= factor * b3[k]
    }
  }
  for (k = 3; k >= 1; k--) {
    solution[k] = b3[k]
    for (m = k + 1; m <= 3; m++) solution[k] -= a3[k, m] * solution[m]
    solution[k] /= a3[k, k]
  }
}

# largest distance between the measured and the second-order transfer, both
# normalised to their dc value, over the fitting range
function second_order(natural, damping,    i, w, re, im, d, p, q, worst) {
  worst = 0
  for (i = 1; i <= closed_count; i++) {
    w = 2 * 3.14159265358979 * closed_f[i] / natural
    d = (1 - w * w) ^ 2 + (2 * damping * w) ^ 2
    re = (1 - w * w) / d
    im = -2 * damping * w / d
    p = re - closed_re[i]; q = im - closed_im[i]
    if (sqrt(p * p + q * q) > worst) worst = sqrt(p * p + q * q)
  }
  return worst
}

FILENAME == admittance_file {
  f = $1
  if (f >= fit_low && f <= fit_high) { fits++; fit_f[fits] = f; fit_re[fits] = $2; fit_im[fits] = $3 }
  if (!gain_re) { gain_re = $4; gain_im = $5 }
  transfers++; transfer_f[transfers] = f; transfer_re[transfers] = $4; transfer_im[transfers] = $5
  next
}
FILENAME == psrr_file { psrr_count++; psrr_f[psrr_count] = $1; psrr_re[psrr_count] = $2; psrr_im[psrr_count] = $3; next }

END {
  # filter: scan tau over three decades, then narrow around the best
  best = 1e30
  for (k = 0; k <= 120; k++) {
    tau = 1e-8 * 10 ^ (3 * k / 120)
    misfit = filter_fit(tau)
    if (misfit < best) { best = misfit; best_tau = tau }
  }
  span = 10 ^ (3 / 120)
  for (round = 0; round < 40; round++) {
    low_tau = best_tau / span; high_tau = best_tau * span
    for (k = 0; k <= 10; k++) {
      tau = low_tau * (high_tau / low_tau) ^ (k / 10)
      misfit = filter_fit(tau)
      if (misfit < best) { best = misfit; best_tau = tau }
    }
    span = sqrt(span)
  }
  filter_fit(best_tau)
  printf "filter_r %.6g\nfilter_c1 %.6g\nfilter_c2 %.6g\n", best_tau / solution[2], solution[2], solution[3]
  printf "filter_conductance_s = %.4g\nfilter_fit_error_pct = %.4g\n", solution[1], 100 * best >> report

  # regulator: dc gain at the lowest frequency, then the second-order fit up to
  # where the transfer first falls to half, beyond which parasitic paths take over
  dc = gain_re
  for (i = 1; i <= transfers; i++) {
    re = (transfer_re[i] * gain_re + transfer_im[i] * gain_im) / (gain_re ^ 2 + gain_im ^ 2)
    im = (transfer_im[i] * gain_re - transfer_re[i] * gain_im) / (gain_re ^ 2 + gain_im ^ 2)
    magnitude = sqrt(re * re + im * im)
    if (!measured_bandwidth && magnitude < sqrt(0.5)) {
      share = (sqrt(0.5) - last_magnitude) / (magnitude - last_magnitude)
      measured_bandwidth = exp(log(transfer_f[i - 1]) + share * (log(transfer_f[i]) - log(transfer_f[i - 1])))
    }
    if (magnitude >= 0.5 && !past_half) { closed_count++; closed_f[closed_count] = transfer_f[i]; closed_re[closed_count] = re; closed_im[closed_count] = im }
    if (magnitude < 0.5) past_half = 1
    last_magnitude = magnitude
  }
  if (!measured_bandwidth) { print "the regulator transfer never falls by 3 dB" > "/dev/stderr"; exit 1 }
  best = 1e30
  for (k = 0; k <= 80; k++)
    for (m = 0; m <= 60; m++) {
      natural = 2 * 3.14159265358979 * measured_bandwidth * 0.2 * 25 ^ (k / 80)
      damping = 0.1 * 50 ^ (m / 60)
      misfit = second_order(natural, damping)
      if (misfit < best) { best = misfit; best_natural = natural; best_damping = damping }
    }
  for (round = 0; round < 30; round++) {
    step_n = exp(log(25) / 80 / (round + 1)); step_d = exp(log(50) / 60 / (round + 1))
    centre_n = best_natural; centre_d = best_damping
    for (k = -2; k <= 2; k++)
      for (m = -2; m <= 2; m++) {
        natural = centre_n * step_n ^ k; damping = centre_d * step_d ^ m
        misfit = second_order(natural, damping)
        if (misfit < best) { best = misfit; best_natural = natural; best_damping = damping }
      }
  }
  a = 1 - 2 * best_damping ^ 2
  bandwidth = best_natural * sqrt(a + sqrt(a * a + 1)) / (2 * 3.14159265358979)
  printf "regulator_gain %.6g\nregulator_bandwidth %.6g\nregulator_damping %.6g\n", dc, bandwidth, best_damping
  printf "regulator_bandwidth_measured_hz = %.6g\nregulator_fit_error_pct = %.4g\n", measured_bandwidth, 100 * best >> report

  # supply rejection at the listed frequencies, which lie on the decade grid
  count = split(psrr_list, wanted, " ")
  frequencies = "regulator_psrr_frequency"; magnitudes = "regulator_psrr_magnitude"; phases = "regulator_psrr_phase"
  angle = 0
  for (i = 1; i <= psrr_count; i++) {
    angle = atan2_unwrapped(psrr_im[i], psrr_re[i], angle)
    for (k = 1; k <= count; k++)
      if (abs(psrr_f[i] / wanted[k] - 1) < 1e-3) {
        frequencies = frequencies sprintf(" %.6g", wanted[k])
        magnitudes = magnitudes sprintf(" %.6g", sqrt(psrr_re[i] ^ 2 + psrr_im[i] ^ 2))
        phases = phases sprintf(" %.6g", angle)
        found++
      }
  }
  if (found != count) { print "a supply rejection frequency is off the analysis grid" > "/dev/stderr"; exit 1 }
  print frequencies; print magnitudes; print phases
}
