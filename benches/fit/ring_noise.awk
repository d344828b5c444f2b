# White noise mixes down from every harmonic, so it enters as the mean of h^2 S
# over the period; flicker mixes down only through the mean of h sqrt(S) of each
# device on its own. h is in rad/C, and the eight ring nodes are alike.

function flush(    p, device, total, flicker, z) {
  if (current == "") return
  for (p = 0; p < points; p++) {
    z = output[p] / input[p]
    for (device in devices) {
      total = value[device, p] ^ 2
      flicker = (device ".1overf", p) in value ? value[device ".1overf", p] ^ 2 : 0
      white[p] += h[current] ^ 2 * (total - flicker) / z ^ 2
      coherent[device, p] += h[current] * sqrt(flicker) / z
    }
  }
  files++
  split("", value); split("", devices)
}

FILENAME == points_file {
  if ($1 == "compose" && $2 == "sensitivity") { gsub(/[()]/, ""); for (k = 4; k <= NF; k++) h[k - 4] = $k }
  next
}

FNR == 1 {
  flush()
  current = FILENAME; sub(/.*noise_/, "", current); sub(/\.raw$/, "", current); current += 0
  in_variables = 0; in_values = 0; token = 0
}
/^Variables:/ { in_variables = 1; next }
/^Values:/ { in_variables = 0; in_values = 1; next }
in_variables {
  variable[$1] = $2; variables = $1 + 1
  if ($2 ~ /^onoise\./ && $2 !~ /\.(1overf|id|rd|rs|rg|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb)$/) devices[$2] = 1
  next
}
in_values {
  for (k = 1; k <= NF; k++) {
    point = int(token / (variables + 1)); slot = token % (variables + 1) - 1
    token++
    if (slot < 0) continue
    name = variable[slot]
    if (name == "frequency") frequency[point] = $k
    else if (name == "inoise_spectrum") input[point] = $k
    else if (name == "onoise_spectrum") output[point] = $k
    else value[name, point] = $k
  }
  points = point + 1
}

END {
  flush()
  if (files != length(h)) { printf "%d noise files for %d bias points\n", files, length(h) > "/dev/stderr"; exit 1 }
  for (j in h) { rms += h[j] ^ 2; mean += h[j] }
  rms = sqrt(rms / files); mean /= files
  frequencies = "ring_noise_frequency"; densities = "ring_noise"
  for (p = 0; p < points; p++) {
    if (frequency[p] > 2e8) continue
    flicker = 0
    for (key in coherent) {
      split(key, part, SUBSEP)
      if (part[2] == p) flicker += (coherent[key] / files) ^ 2
    }
    omega = 2 * 3.14159265358979 * frequency[p]
    density = 8 * (white[p] / files + flicker) / omega ^ 2
    frequencies = frequencies sprintf(" %.6g", frequency[p])
    densities = densities sprintf(" %.6g", density)
    if (frequency[p] == 1e6) {
      printf "ring_phase_noise_1mhz_dbc = %.4g\n", 10 * log(density / 2) / log(10) >> report
      printf "ring_white_phase_noise_1mhz_dbc = %.4g\n", 10 * log(4 * white[p] / files / omega ^ 2) / log(10) >> report
    }
  }
  print frequencies
  print densities
  printf "isf_rms = %.4g\nisf_mean = %.4g\n", rms, mean >> report
}
