* Centre-tapped tank coil, pi model (never drawn)
.subckt coil outp outn ct

* two uncoupled 1 nH halves give 2 nH across outp and outn
lp outp xp 1n
rp xp ct 1.885
ln outn xn 1n
rn xn ct 1.885

* series loss 2 x 1.885 ohm sets Q = 10 at 3 GHz
* winding to substrate
cp outp 0 60f
cn outn 0 60f
.ends coil
