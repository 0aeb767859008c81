# The oscillator bench as a deck

The sign-off bench of the oscillator is `benches/vco.sp` with `benches/vco_post.py`. The deck itself is the divider circuit: band 0, tune at vdd, the mmd cell on the tank, runs at N = 16 and N = 30 at a 5.5 ps step (60 steps of the top band's cycle), each started from a held divider state (see Starting the divider runs). Its control section then loads two more circuits, each made in the run folder by `benches/vco_circuit.sh` from the corner's header of the deck that signoff wrote, the coil and a body from `benches/`:

| circuit | body | does |
|---|---|---|
| mmd input | `vco_mmd_input.cir` | the mmd cell alone, AC at 3 GHz, its input capacitance and conductance |
| band runs | `vco_bands.cir` | every band at 0.4 V and vdd - 0.4 V, 10 ns each at 8 ps, the mmd as that load, every MOS terminal of the oscillator saved |

The post script reads the tables that the runs wrote and prints the band ends, the coverage, the smallest overlap, the smallest swing, the device stress, the divider's slips and ngspice's analysis time.

## Device stress

`vco_circuit.sh` adds a `.save` line to the band circuit. It lists the drain, gate and source of every MOS device in the vco subcircuit of the run folder's cells (or of `$SIGNOFF_NETLIST` where signoff names one), mapped through the `xdut` instance to the bench's nets, so a device added to the cell is saved and judged without a change to the bench. The post script reads the same netlist, takes the largest of |Vgd|, |Vgs| and |Vds| of every device over all 32 band runs, and prints it as `stress_v` for the `vco_stress` row. A comment line after it names the device, the terminal pair and the run. A node that the tables lack, a netlist without the vco subcircuit or one whose vco holds no MOS device stops the post script with an error. The five-point curves and the tune-port capacitance of every band are a sweep outside CI (`make tuning-curves`), and the loop bench measures its own.

## Why three circuits

We first switched one netlist between the three with `.if` on a parameter and `alterparam` with `reset`. With the kit's models included, any `.if` in the deck makes ngspice lose the kit's own parameters (`Undefined parameter [rrdl]`, `[crdlm1]` and so on) and stop with a fatal error (bias bench at tt, the same deck without `.if` runs). No deck here uses `.if`.

A single netlist with every part in it costs too much. A 10 ns band run at tt took 5.0 s of analysis with the mmd's input load as a capacitor and resistor, 15.9 s with an idle mmd copy beside the oscillator for the AC run, and 15.3 s with the mmd cell on the tank. The mmd's devices cost the same whether it toggles or not.

## Operating point of the divider circuit

The older bench tried the divider decks plainly and, where the operating point failed, again with `gmin=1e-10 gminsteps=100 srcsteps=100`. Set from the start in the deck, those options kept the divider circuit at tt in ngspice's transient operating point for 12.5 CPU minutes without an end. Without them the divider circuit reached its operating point directly at tt and ss and at ff_hot, through the transient fallback at ff, and not at all at ss_cold (Corner crossings, What failed).

The deck now sets the divider's flops and the varactor gates with `.ic` to a state that holds at DC, and uses the default sparse solver, because KLU lost the first time step at some corners. The cause and the runs are in the note Starting the divider runs. The band circuit keeps its own operating point and only sets the varactor gates with `.nodeset`.
