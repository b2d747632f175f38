=======================================================
OTA: input cascodes short of room at 85 C and 1.08 V
=======================================================

1. Observation
--------------

``make crossings`` on the extracted core gave the least saturation margins
below (headroom bench, mV above the saturation voltage). The three sign-off
corners keep at least 56 mV.

=========================  =======  ======  ======  ======  ======
Crossing                   tail     XM1     XMc1    XMc3    XM3a
=========================  =======  ======  ======  ======  ======
ss, 85 C, 1.08 V           70.7     75.2    16.5    93.3    109.0
ff, 85 C, 1.08 V           94.2     103.3   2.5     89.7    53.2
ff, 85 C, 1.32 V, wcs      174.0    141.0   145.2   86.9    48.1
=========================  =======  ======  ======  ======  ======

2. Cause
--------

At 85 C and 1.08 V five stacked devices share about 0.83 V under the tail
source. The drop across XRb, which sets the input devices' source-drain
voltage, is the unit current times an rppd and so grows in proportion to
absolute temperature. The input devices' saturation voltage grows less, so
at 85 C XM1 keeps 25 mV to 53 mV more than it needs, and the input cascodes
above it lack that room. With passives wcs at ff, 85 C the load cascode
level moves down and XM3a loses 2 mV against the limit.

3. Fix
------

Not fixed. The margins of XM1 and XMc3 at those crossings would cover
XMc1 if the source-drain voltage of XM1 grew more slowly with temperature,
for example with part of XRb replaced by a drop that falls with temperature.
slow_cold needs the present drop, since XM1 has 57 mV there. The crossings
stay listed in signoff/pending.
