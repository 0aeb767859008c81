# Run time of the transistor loop

The first transistor run of the integer loop at tt took 2954 s of ngspice time for 500 ns, 5.9 s a simulated
ns, where planning had assumed 1.2 s. Every step sat at the 6.67 ps limit (50 steps an oscillator cycle), and
three quarters of the time went into loading the device models, so the number of time points sets the cost.
At that rate the fractional bench would need about 95 minutes.

A 30 ns trial of the same deck gave 4.3 s a ns of transient time at a 6.67 ps limit, 3.2 s at 10 ps and 2.2 s at
20 ps, while the free-running tank read 2995.2, 2990.8 and 2969.4 MHz. The runs now use 20 ps. The trap
integration then runs the tank about 0.9 % slow, which the loop takes up with about 0.2 V more tune. The
free-running pre-run uses the same step and the filter state is moved by what it measures, and the locked
frequency is counted from the simulated oscillator cycles, so the figures stay those of the simulated loop.
The operating point itself costs about 45 s a deck.
