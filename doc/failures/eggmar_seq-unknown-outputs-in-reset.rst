Sequencer outputs unknown while reset is held
=============================================

Observed
--------

An Icarus testbench that declared rst_n low from time zero saw all four
outputs of eggmar_seq as unknown until the first rising clock edge, 25 us
later. The outputs came from flops with an asynchronous reset only.

Cause
-----

An asynchronous reset acts on the falling edge of rst_n. A reset that is
already low when the simulation starts produces no edge, so the flops stay
unknown until the first clock edge executes the reset branch. In d_cosim the
same happens when the bridge presents rst_n low at time zero.

Fix
---

Each output is the AND of its flop and rst_n, so it is low and known for as
long as rst_n is low. The flops are still cleared by the reset branch at the
first clock edge, which the chopper clock provides while reset is held.
