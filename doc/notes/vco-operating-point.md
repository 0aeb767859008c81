# Operating point with the divider loaded

Once the mmd cell was on the oscillator outputs, the transient of the vco bench stopped at its operating point with "out of range for cosh" in a varactor and then "timestep too small" (band runs at tt, and the N = 16 and N = 30 divider runs at ff). Gmin and source stepping both failed on the divider's latches, and ngspice fell back to a pseudo-transient in which the tank nodes, and with them the AC-coupled varactor gates, went far from the rails. The varactor model evaluates cosh of its gate voltage over 0.125 V, which overflows there.

The first fix was `.option rshunt`. At 1e12 it let gmin stepping finish, but at 1e9 every varactor stopped tuning (Kvco near 0 and band 0 at 3.48 GHz in the ff run), because ngspice builds the varactor's charge-defined capacitor from a B source with an internal node, and the shunt loads that node. The bench no longer uses a shunt.

No single set of options suited every deck. A junction gmin of 1e-10 with 100 gmin and source steps brought both ff divider decks to their operating point, but then three of the sixteen band decks at ff failed that had converged without it. Every bench deck now starts the tank at vdd with `.nodeset`, and `run_deck` in the bench retries a deck whose operating point fails, first with `.option gmin=1e-10 gminsteps=100 srcsteps=100` and then with 200 steps. The log of each failed try is kept beside the run as `NAME.opN.log`. Decks of the level above that put the oscillator next to the divider will meet the same trouble, and must not use rshunt. The sign-off deck sets none of these options (vco-bench-deck.md).
