#!/bin/sh
# pump_charge.sh OUT: the charge-run circuit of the pump bench, written in its run folder from the
# deck that signoff wrote there (run.sp) and its cells. Every element on an oscillator net is left
# out, and a copy of the oscillator's tail diode takes the oscillator's place on ivco. The copy comes
# last, so every other device keeps its mismatch draw. OUT is only written whole.
set -e
rm -f "$1"
diode=$(python3 "$(dirname "$0")/pump.py" --tail-diode cells.spice)
awk -v diode="$diode" '
function oscillator_net(name) {
    name = tolower(name)
    return name == "outp" || name == "outn" || name == "tunevco" || name == "tunevco_src"
}

tolower($1) == ".control" { print diode; placed = 1; control = 1; next }
tolower($1) == ".endc" { control = 0; next }
control { next }

# top level only: a subcircuit may name its ports as it likes
tolower($1) == ".subckt" { depth++ }
tolower($1) == ".ends" { depth--; print; next }
depth > 0 { print; next }

/^\+/ { if (!dropped) print; next }
tolower($1) == ".nodeset" && tolower($0) ~ /v\((outp|outn)\)/ { dropped = 1; next }
$1 ~ /^[A-Za-z]/ {
    dropped = 0
    for (word = 2; word <= NF && $word !~ /=/; word++)
        if (oscillator_net($word)) dropped = 1
    if (tolower($1) == "xvco") dropped = 1
    if (dropped) { left_out++; next }
}
{ dropped = 0; print }

END {
    if (!placed) { print "pump_charge.sh: run.sp has no control section" > "/dev/stderr"; exit 1 }
    if (left_out == 0) { print "pump_charge.sh: no oscillator in run.sp" > "/dev/stderr"; exit 1 }
}
' run.sp > "$1.part"
mv "$1.part" "$1"
