* band circuit for the stress figure
vsup vdd 0 1.8
xdut tune b0 en ivco outp outn vdd 0 vco
.end
