/^Variables:/ { in_variables = 1; next }
/^Values:/ { in_variables = 0; in_values = 1; next }
in_variables { variable[$1] = $2; variables = $1 + 1; next }
in_values {
  for (k = 1; k <= NF; k++) {
    point = int(token / (variables + 1)); slot = token % (variables + 1) - 1
    token++
    if (slot < 0) continue
    if (variable[slot] == "frequency") frequencies = frequencies sprintf(" %.6g", $k)
    if (variable[slot] == vector) values = values sprintf(" %.6g", $k)
  }
}
END {
  if (values == "") { print "no " vector " in the noise output" > "/dev/stderr"; exit 1 }
  print frequency_name frequencies
  print value_name values
}
