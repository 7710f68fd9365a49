# pfet_01v8_lvt at 0.15 µm has no model bin

The first netlists used pfet_01v8_lvt at L = 0.15 µm. ngspice stopped with "could not find a valid modelname", because the kit bins this device only from L = 0.35 µm.

Every pfet_01v8_lvt is now at least 0.35 µm long, which the p-pair needs anyway for matching. Where a short PMOS is wanted (the gate and driver of rx_outbuf), the standard-threshold pfet_01v8 is used.
