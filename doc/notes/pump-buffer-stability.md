# Pump: off-branch buffer oscillated

The first closed-loop run at tt showed the buffer output (vb) swinging between 0.56 V and 1.75 V with a period near 10 ns, and the loop walked away from lock. A loop-gain run of the buffer alone (feedback input broken with a large inductor, cp held at 0.4, 0.9 and 1.4 V) gave a unity-gain frequency of 250 to 400 MHz with a phase margin of about -54 degrees.

The cause was the compensation and hold capacitors. Their MIM sides had been computed from the value in pF as if it were fF, so Cc and Cdec came out near 2 fF each instead of 0.5 pF and 2 pF.

The MIM sides now follow 2 fF/um2, and Cc was raised to 2 pF with a nulling resistor near 1/gm of the output device (res_high_po, w 1.41, l 2.5). The same loop-gain run then gave 16 to 20 MHz and 77 to 79 degrees over cp from 0.4 to 1.4 V, with 57 to 64 dB of DC gain.
