#!/bin/sh
# vco_circuit.sh BODY OUT [stress]: a second circuit of the vco bench in its run folder. It takes the
# corner's header and cells from the deck that signoff wrote there (run.sp, up to its
# .include cells.spice), then the coil and BODY. With stress, the circuit saves every terminal of
# the oscillator's MOS devices, taken from the cells. OUT is only written whole.
set -e
root=$(dirname "$0")/..
rm -f "$2"
printf '* %s\n' "$(basename "$1")" > "$2.part"
sed -n '2,/^\.include cells\.spice$/p' run.sp >> "$2.part"
grep -q '^\.include cells\.spice$' "$2.part"
cat "$root/circuits/coil.spice" >> "$2.part"
sed '/^\.end$/d' "$1" >> "$2.part"
if [ "$3" = stress ]; then
    python3 "$root/benches/vco_post.py" --saves "${SIGNOFF_NETLIST:-cells.spice}" "$2.part" > "$2.save"
    cat "$2.save" >> "$2.part"
    rm -f "$2.save"
fi
echo '.end' >> "$2.part"
mv "$2.part" "$2"
