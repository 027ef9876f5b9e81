# ------------------------------------------------------------------------------
# summary.awk    Figure and failed cases from a misfit_cal bench log
# ------------------------------------------------------------------------------
# Called as awk -v figure=NAME [-v exact=1] -f summary.awk LOG. Nothing reaches
# stdout unless the log holds exactly one well-formed closing summary, so that a
# crashed or garbled bench never reads as a pass.

function reject(reason) {
  print "summary.awk: " FILENAME ": " reason > "/dev/stderr"
  rejected = 1
  exit 1
}

BEGIN {
  if (figure == "") reject("no figure named")
}

/^FAIL / {
  if ($0 ~ / = /) reject("a FAIL line would read as a figure: " $0)
  failed[++failed_count] = $0
}

/^summary / {
  summaries++
  summary = $0
  summary_line = NR
}

NF { last_line = NR }

END {
  if (rejected) exit 1
  if (summaries != 1) reject(summaries + 0 " summary lines")
  if (summary_line != last_line) reject("lines after the summary")

  count = split(summary, word, " ")
  if (count < 4 || (count - 1) % 3 != 0) reject("garbled summary: " summary)
  value = ""
  for (i = 2; i < count; i += 3) {
    if (word[i + 1] != "=" || word[i + 2] !~ /^[0-9]+$/) reject("garbled summary: " summary)
    if (word[i] == figure) value = word[i + 2]
    else if (word[i + 2] + 0 == 0) reject("the bench ran no " word[i])
  }
  if (value == "") reject("no " figure " in the summary")

  # Each failed check prints one line in the self-checking bench, while the reset
  # test prints one line for each output bit however many edges it was unknown.
  if (exact && failed_count != value + 0)
    reject(failed_count + 0 " FAIL lines against " figure " " value)
  if ((failed_count > 0) != (value + 0 > 0))
    reject(failed_count + 0 " FAIL lines against " figure " " value)

  print figure " = " value
  for (i = 1; i <= failed_count; i++) print failed[i]
}
