# Startup transient stopped with a time step too small

The first `benches/startup.sp` ran with ngspice's default trapezoidal integration and a step limit of 100 ps. The first transient stopped with "Timestep too small" while EN was low, where much of the receiver floats, and the solution rang by a few µV from step to step before it stopped. With Gear integration that case ran, but at ss_cold, ss_hot and ff_cold the transient then stopped during the idle input, exactly on a breakpoint of the toggle source. Note that the 100 ps step limit divides the 10 ns bit.

The deck now uses Gear integration and a step limit of 97 ps, and runs at every corner and link common mode.
