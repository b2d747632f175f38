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
operating point. The input pair's gate tunnelling current is removed at each
input by one long nMOS sink, driven by a null loop that holds the pair's tail
at a level from the bias block, so the inputs settle at vocm, which a replica
of the input device sets. A self-test mode shorts the inputs and injects the
equivalent of 1 mV through one unit capacitor per side, run by the
SystemVerilog sequencer eggmar_seq. The signal core (choppers, capacitor
array, OTA, CMFB and pseudo-resistors) is drawn by one Magic Tcl script from
the kit's device generators and simulated extracted.

```
 bridge     +--------+  Cin 10p  +-----------------+       +---------+
 inp  ----->|        |---||---+--|+               -|--+--->|         |---> outp  (2 pF)
            |chop_in |        |  |   ota + cmfb    |  |    |chop_out |
 inn  ----->|        |---||---|+-|-               +|--|-+->|         |---> outn  (2 pF)
            +--------+        || +-----------------+  | |  +---------+
                      Cst     ||   Cfb, pseudo_res    |
    st_drv -----------||------+|---||--/\/\--+--------+    (same on the other side)
  clk 20 kHz, rst_n -> clkgen -> phases, short, inject, reset
  bias -> vbp, vbn, vocm, vt, vg (pseudo-resistor bias)
  nulamp: tail against vt -> nul, the OTA's input current sinks
  eggmar_seq (SystemVerilog) -> st_short, st_inj
```

## Results

The table below gives the worst value of every row over tt, slow_cold and
fast_hot, from `make check` (`signoff run signoff/eggmar.toml` and
`signoff/ccia_core.toml`) with the signal core extracted from its layout and
the other blocks as schematics, last line SIGNOFF OPEN. The model rows
compare the real-number model, with its parameters from the extracted core,
against the transistors at each corner. The logic rows are run once. The
datasheet gives every corner. Rows that are missed stand in signoff/pending.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Closed-loop gain, 2 mV peak, 200 Hz to 2 kHz | 39.5 to 40.5 dB | 39.86 dB | tt, 2 kHz | met |
| Whole circuit from power-up, 1 kHz (tt) | 39.5 to 40.5 dB | 39.87 dB | tt | met |
| Whole circuit from power-up, 1 kHz | 39.5 to 40.5 dB | 39.87 dB | tt | met |
| The same from 1 us and 1 ms supply ramps | 39.5 to 40.5 dB | 39.87 dB | tt | met |
| The same started latched, inputs and outputs at vdd | 39.5 to 40.5 dB | 39.87 dB | tt | met |
| Input noise at 20 kHz, times 1.11 (estimate) | at most 25 nV/rtHz | 29.7 nV/rtHz | fast_hot (23.9 at tt, 22.0 at slow_cold) | missed |
| The same on the drawn core alone (ccia_core) | at most 25 nV/rtHz | 29.7 nV/rtHz | fast_hot | missed |
| Residual input offset, mean and 3 sigma, 30 samples | within 100 uV | 3.2 uV | tt | met |
| Differential phase margin, choppers held | at least 55 deg | 96.7 deg | fast_hot | met |
| Common-mode phase margin | at least 45 deg | 49.8 deg | fast_hot | met |
| Common-mode phase margin in reset | at least 45 deg | 48.9 deg | fast_hot | met |
| Null loop phase margin | at least 45 deg | 90.9 deg | tt | met |
| OTA gain at 10 Hz | at least 84.4 dB | 94.4 dB | fast_hot | met |
| Self-test output | 97 to 103 mV | 98.94 mV | slow_cold | met |
| Supply power at 1.2 V, tt | at most 100 uW | 89.7 uW | tt | met |
| Pseudo-resistance over +/-0.2 V | at least 1 GOhm | 1.1 GOhm | fast_hot, from the held loop's corner | met |
| Bias reference current after 1 us and 1 ms ramps | at least 1 uA | 1.50 uA | slow_cold | met |
| Bias settling after full supply | at most 50 us | 0.37 us | slow_cold | met |
| Input common mode minus vocm, 490 us after release | within 60 mV | 2.0 mV | fast_hot | met |
| Input common mode minus vocm, operating point | within 60 mV | 19.9 mV | slow_cold | met |
| Least saturation margin, OTA signal path | at least 50 mV | 56.4 mV | fast_hot | met |
| Differential DC at the OTA outputs, 30 samples | within 100 mV | 11.1 mV | tt | met |
| Core DRC, LVS | zero errors, match | zero errors, match | | met |
| Model gain minus transistor gain at 1 kHz | within 0.2 dB | 0.071 dB | tt | met |
| THD, 2 mV peak at 400 Hz (model, stretch) | at most -60 dBc | -72.9 dBc | fast_hot | met by the model, missed by the transistors |
| Sequencer testbench failures | 0 | 0 | | met |
| Sequencer outputs unknown after reset (Icarus) | 0 | 0 | | met |
| Sequencer routed violations (stock OpenROAD flow) | 0 | 0 | | met |
| Sequencer setup and hold slack, slow and fast, 5% derate | at least 0 ns | 39999.10 ns, 0.185 ns | slow, fast | met |

## Commands

The typical-corner function bench (the whole circuit from power-up, a 1 kHz
bead signal) runs and prints its figures with

    make function

The test command, which CI runs, builds everything from source, runs
`signoff run` on each configuration in signoff/ and then the project's own
tests, ending with a line 'N passed, N failed':

    make check

The runs outside CI record their results in doc/ or print them:

| Command | Run |
|---|---|
| `make crossings` | each block's shortest bench at the five crossings, into doc/crossings.rst |
| `make selftest-mismatch` | the self-test over 30 mismatch samples at tt, into doc/selftest_mismatch.rst |
| `make noise-groups` | the input noise split by device group on the schematic |
| `make release` | the input common mode 0.1 ms, 1.3 ms and 20 ms after reset release |
| `make layout-plot` | the layout picture doc/img/ccia_core_layout.png |
| `make plots` | the datasheet's plots in doc/img/ from runs at tt (needs gnuplot) |
| `make flow` | the sequencer through the stock OpenROAD flow, in build/flow |

## Tools

The project needs the sign-off command `signoff`, with ngspice, OpenVAF,
Icarus Verilog, Magic, Yosys, OpenROAD with OpenSTA, OpenROAD-flow-scripts
under `$FLOW_HOME`, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run
whose last line is SIGNOFF PASS is signed off. A run that ends SIGNOFF OPEN has
failed only on the items listed in signoff/pending, each with its reason.

## Layout of the tree

The table below lists where each part lives.

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit per block, ccia_core.sp for the drawn signal core, and ccia.sp at the top, whose body ccia_loop exposes the loops for the held benches |
| rtl/ | eggmar_seq.sv, the self-test sequencer |
| model/ | eggmar_model.sv, the real-number model of ccia |
| flow/ | the sequencer's configuration and constraints for the stock OpenROAD flow |
| bench/ | ngspice decks, one per row, the shared harness, the held operating point, the bench sensor, and the SystemVerilog testbenches of the model and the sequencer |
| scripts/ | the layout script of the core (Magic Tcl), the mid-phase readout, the model bench, the flow driver, the headroom probe search, the well junction netlist, the noise split, the capacitor-array generator and the crossing tables (Tcl), the plots (gnuplot) and the layout picture (KLayout Python) |
| signoff/ | configurations, the locked limits and the pending list; signoff/crossings/ holds the runs outside CI |
| mk/ | make rules of the layout, the plots, the flow and the runs outside CI |
| tests/ | the project's own tests, their cases and the planted faults |
| doc/ | datasheet, design review, crossing and mismatch records, and notes on design failures |
