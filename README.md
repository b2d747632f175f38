# Eggmar

Eggmar is a capacitively coupled chopper instrumentation amplifier (CCIA) for
the front end of a magnetoresistive bead-detection channel. It amplifies the
differential output of a spin-valve Wheatstone bridge by 40 dB with about
25 nV/rtHz of input noise and drives the 2 pF sampling capacitors of the
converter that follows. It is built in IHP SG13G2 from sg13_lv MOS, cap_cmim
and rppd devices and runs from 1.08 V to 1.32 V over 0 C to 85 C.

The bridge signal is chopped at 20 kHz, passed through 10 pF input capacitors
to the virtual ground of a fully differential two-stage Miller OTA and fed
back through 100 fF capacitors. The output chopper demodulates it at the OTA
output. Pseudo-resistors across the feedback capacitors set the OTA's DC
operating point, and the OTA sinks a replica of its input pair's gate current
at each input so that they can. A self-test mode shorts the inputs and injects
the equivalent of 1 mV through one unit capacitor per side, run by the
SystemVerilog sequencer eggmar_seq.

```
 bridge     +--------+  Cin 10p  +-----------------+       +---------+
 inp  ----->|        |---||---+--|+               -|--+--->|         |---> outp  (2 pF)
            |chop_in |        |  |   ota + cmfb    |  |    |chop_out |
 inn  ----->|        |---||---|+-|-               +|--|-+->|         |---> outn  (2 pF)
            +--------+        || +-----------------+  | |  +---------+
                      Cst     ||   Cfb, pseudo_res    |
    st_drv -----------||------+|---||--/\/\--+--------+    (same on the other side)
  clk 20 kHz, rst_n -> clkgen -> phases, short, inject, reset
  bias -> vbp, vbn, vocm, vg (pseudo-resistor bias)
  eggmar_seq (SystemVerilog) -> st_short, st_inj
```

## Results

RESULTS_TABLE

## Commands

The typical-corner function bench (the whole circuit from power-up, a 1 kHz
bead signal) runs and prints its figures with

    make function

The test command, which CI runs, builds everything from source, runs
`signoff run` on each configuration in signoff/ and then the project's own
tests, ending with a line 'N passed, N failed':

    make check

## Tools

The project needs the sign-off command `signoff`, with ngspice, OpenVAF,
Icarus Verilog, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose
last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on the items listed in signoff/pending, each with its reason.

## Layout of the tree

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, ccia.sp at the top |
| rtl/ | eggmar_seq.sv, the self-test sequencer |
| bench/ | ngspice decks, one per row, the shared harness and the bench sensor |
| scripts/ | the mid-phase readout and the capacitor-array generator (Tcl) |
| signoff/ | configuration, the locked limits and the pending list |
| tests/ | the project's own tests and their cases |
| doc/ | datasheet, design review and notes on design failures |
