# v2i: operating point did not converge

The first v2i had a replica of the conducting pair transistor (an npn with its base tied straight to vcc and its collector on the replica load) above the replica tail. ngspice could not find an operating point for v2i with the stage tails on vtn. Dynamic gmin, true gmin and source stepping all failed, and the HBT self-heating node reported NaN in the first iterations.

The cause was the base tied hard to vcc with the emitter node starting at 0 V, which puts 2.5 V across the junction in the first Newton step. Nodesets or `gmin=1e-10` rescued some decks but not the full ring.

We removed that transistor and put the replica tail's collector straight on the replica load. The replica tail now sits at about 1.9 V instead of 1.3 V, which moves its current by well under 1% because the HBT's Early voltage is high. Every bench of the line now finds its operating point without nodesets on v2i. The v2i_gain testbench still carries a nodeset on vbn, vtn and vld because the bias cell fails a fresh operating point at ss without it.
