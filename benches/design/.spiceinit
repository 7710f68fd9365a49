* ngspice start-up for the design decks
* Keep HSPICE compatibility on, as the sign-off tool does. Without it the kit's
* models give multi-finger devices other currents (6 % on the n-tail of the preamplifier
* at 0.85 V). ngspice reads this file from the folder of the deck.
set ngbehavior=hsa
set ng_nomodcheck
set num_threads=1
