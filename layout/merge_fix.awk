# merged instances of the capacitance-only extraction: count into mult, junctions per finger
/ M=[0-9]+/ {
    count = 0
    width = 0
    for (i = 1; i <= NF; i++) {
        if ($i ~ /^M=/) count = substr($i, 3) + 0
        if ($i ~ /^w=/) width = substr($i, 3) + 0
    }
    if (count < 1 || width <= 0) {
        print "merge_fix.awk: merged instance without a count or a width on line " NR ": " $0 > "/dev/stderr"
        failed = 1
        exit 1
    }
    for (i = 1; i <= NF; i++) {
        split($i, pair, "=")
        value = pair[2] + 0
        if ((pair[1] == "ad" || pair[1] == "as") && value > 0.6 * width) $i = pair[1] "=" value / count
        if ((pair[1] == "pd" || pair[1] == "ps") && value > 2 * width + 2) $i = pair[1] "=" value / count
        if ($i ~ /^M=/) $i = $i " mult=" count
    }
}
{ print }
