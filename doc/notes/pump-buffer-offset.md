# Pump: the off-branch buffer's offset under mismatch, on its own

The mismatch tries (pump-mismatch.md, try 3 on) measured the buffer's offset without the pump bench, as an
operating point, which takes about 2 s a seed. The deck is the header of a pump-bench sample (signoff's
`run.sp` up to `.include cells.spice`, with `.option seed=N` for N = 1 to 30 or 40), the sample's `cells.spice`
with the pump cell under test in place of the pump section, and:

```
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 {vdd}
vz z 0 0
vh h 0 {vdd}
xbias en ivco idiv ibuf icp z z vset vwlo vwhi vdd vss bias
xidiv idiv idiv vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xibuf ibuf ibuf vss vss sky130_fd_pr__nfet_01v8 w=2 l=1
xivco ivco ivco vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.25 m=2
* code 14, both switches into vb, DAC bits low
xpump z h z h en z h h h z z z z z z icp cp vdd vss pump
vcp cp 0 0.9
.control
op
let os = (v(xpump.vb) - v(cp)) * 1000
echo "RESULT $&os"
.endc
```

A device group's share was found by giving it `mult=10000`, which leaves the device as it is and divides its
mismatch by 100. The draws depend on the netlist, so these seeds are not the bench's samples.

| pump cell | cp = 0.4 V | 0.9 V | 1.4 V |
|---|---|---|---|
| main | 5.26 ± 5.88 mV | 4.20 ± 5.62 mV | 3.40 ± 5.57 mV |
| main, loads without mismatch | | 2.92 ± 3.81 mV | |
| main, NMOS mirror without mismatch | | 3.24 ± 3.84 mV | |
| main, NMOS input pair without mismatch | | 4.15 ± 5.78 mV | |
| main, PMOS input pair without mismatch | | 4.19 ± 5.62 mV | |
| main, cascodes without mismatch | | 4.37 ± 5.47 mV | |
| main, tails and output stage without mismatch | | 4.20 ± 5.62 mV | |
| earlier study's attempt 1 (pair 40/2, loads 40/2 m = 2, mirror mult = 2, tail two units) | 2.74 ± 3.24 mV | 0.89 ± 1.58 mV | 0.79 ± 1.52 mV |
| try 3 on (pair 40/2, loads 20/4 m = 8, mirror 16/2 m = 4, tail two units) | 2.02 ± 1.92 mV | 0.58 ± 1.03 mV | 0.51 ± 1.03 mV |

Mean ± sigma over 40 seeds (30 for the rows with three voltages). With the NMOS input pair's mismatch
multiplied by ten (mult = 0.01) sigma rose to 16.4 mV at 0.9 V, with the PMOS pair's to only 5.3 mV: at vdd/2
the PMOS pair hardly conducts, and the NMOS pair's share is small beside the loads' and the mirror's. At 0.4 V
the PMOS pair and the NMOS mirror carry the signal, which is why the offset there stays at 1.9 mV.
