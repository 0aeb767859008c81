# Output buffer at the slow corner

At ss the first cut put out 2.95 GHz for a 3 GHz input. Its 1/2 um inverters after the AC coupling did not reach the rails at 3 GHz, and some cycles never crossed the next stage's threshold. Doubling both inverters and enlarging the NAND and the driver gave every edge, but a duty cycle of 56 %. A third inverter made it 69 %, so it was dropped. The duty cycle follows the NAND's pull-up: with 7 um PMOS it is 50.3 % at ss, 51.6 % at tt and 53.0 % at ff (outbuf bench, one run each).

These figures are from the converter with standard inverters. It has since moved to lvt inverters and a 20 um driver PMOS, which the note Output buffer describes.
