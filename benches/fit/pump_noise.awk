# The filter's devices are left out, since the model adds its resistor's noise
# by itself, and so are the regulator's, whose gates inject none into vctrl.

FNR == 1 { in_variables = 0; in_values = 0; token = 0 }
/^Variables:/ { in_variables = 1; next }
/^Values:/ { in_variables = 0; in_values = 1; next }
in_variables { variable[$1] = $2; variables = $1 + 1; next }
in_values {
  for (k = 1; k <= NF; k++) {
    point = int(token / (variables + 1)); slot = token % (variables + 1) - 1
    token++
    if (slot >= 0) value[variable[slot], point] = $k
  }
  points = point + 1
}
END {
  for (p = 0; p < points; p++) {
    z = value["onoise_spectrum", p] / value["inoise_spectrum", p]
    sum = 0
    for (slot = 0; slot < variables; slot++) {
      name = variable[slot]
      if (name !~ /^onoise\./ || name ~ /\.(xfilter|xreg)\./) continue
      if (name ~ /\.(1overf|id|rd|rs|rg|igs|igd|igb|rbdb|rbpb|rbpd|rbps|rbsb)$/) continue
      sum += value[name, p] ^ 2
    }
    printf "%.6g %.6g %.6g\n", value["frequency", p], sum / z ^ 2, (value["inoise_spectrum", p]) ^ 2
  }
}
