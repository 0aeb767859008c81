# Start-up in the bench

With the tail mirror at L = 0.5 um and a 0.2 pF filter cap on its gate, the tail gate took about 10 ns to charge from 100 uA after en, and the oscillation only showed up 15 to 25 ns into the run. The tail and diode now use L = 0.25 um (a quarter of the gate capacitance) and the filter cap is gone.

With the bias cell in the bench the oscillation started only after 60 ns, because the constant-gm core takes tens of ns from en. The bench holds en high from the start, so the operating point already has the bias running, and kicks the tank with a differential current pulse of about 0.3 V at 0.3 ns.

At ss the slowest band (band 15) grows by only e per 1.7 ns, and its frequency rises about 20 MHz as the swing builds up. With a small kick the 6 to 9 ns window read band 15 at ss 7 MHz low. The larger kick and a 7 to 10 ns window bring the error below 1 MHz (bench run of band 15 at ss with vco and bias).
