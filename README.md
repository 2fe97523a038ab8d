# Begzeta

Begzeta is the gate-drive and switching core of a self-tuning class-E output stage for a 2.4 GHz
Bluetooth transmitter on IHP SG13G2. An LV driver on the LO supply drives the last stage of a
1000 um thick-oxide NMOS switch, and a 4-bit MIM bank sits in shunt with its drain. At the start of
each burst a successive-approximation search trims the bank: at each switch turn-on a sampling
comparator reads the drain against 8 % of VDD, and the search keeps the largest code that still
switches at zero voltage. The load outside the core is the RF-choke class E (choke, series
resonator, L-match to 50 ohm, Q = 15). The switch (with its last stage and gate sense) and the
bank are drawn in Magic and simulated extracted; the driver, the bank-bit shifters and the
comparator are schematics; the search is SystemVerilog acting through ngspice's d_cosim.

## Block diagram

```
 lo, en (vlo) --> driver: NAND, LV tapers --gp--> pa_switch: 1792 um HV PMOS pull-up (vgd) ---+
                                 |         --nd--> 832 um LV pull-down under HV cascode -------+--> gate
                                 nd (idle)                                                      |
                                 |          gate --> 10 x 100 um HV switch -----------drain--+--+
                                 |          gate --> HV sense (gate at vgd) --> ts           |  |
 vdd --> rppd 2/25 --> comparator: sg = NOR(ts, idle); HV clamps -> LV samplers -> hold       |  pa_bank
                       -> hold2; PMOS StrongARM once per clk -> SR latch -> cmp               |  (0.14 pF + 15 units)
 clk = LO/16 --> search (rtl/begzeta_search.sv, d_cosim) -> code[3:0] -> 4 x bankshift -> b3..b0
                 rst_n, start, force_en, force_code -^      -> done
 load (benches/load.spice): vdd -> choke 5.54 nH -> drain; drain -> 7.67 pF + 1.94 nH
                 -> L-match 1.225 nH / 2.88 pF -> 50 ohm
```

## Results

RESULTS_TABLE

## Commands

The project needs ngspice, Icarus Verilog, Magic, KLayout, the IHP SG13G2 kit under PDK_ROOT and
`signoff`, the project's tested sign-off command (`signoff help`), all on this kind of machine. Two
commands do all the set-up on a fresh machine (they build the search for d_cosim and the two
layouts, and install the Python packages that measure/ and the tests import: numpy, pytest,
matplotlib):

    make chain    # the main job: the whole chain at typical (signoff sim signoff/begzeta.toml chain --corner tt)
    make test     # what CI runs: the logic benches, the unit tests, signoff run on each configuration in signoff/

Further targets: `make study` (the class-E load study at the chosen point), `make study-resonant`
(the resonant-gate study), `make crossings` (each block's shortest bench at the crossings of the
supply and process ranges, outside CI), `make layout` and `make layout-png`.

## Sign-off

`signoff run` judges every configuration in signoff/: begzeta.toml (kind models: the whole core at
the four locked corners, the chain on the extracted switch and bank), pa_switch.toml and
pa_bank.toml (kind analog: DRC, LVS and one row on the drawn block). Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the list of what is unmet or not built yet, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the leaf cells, hand-written SPICE: driver, pa_switch, pa_bank, bankshift, comparator |
| begzeta.spice | the top: the cells, the four bank-bit shifters, estimated wire loads |
| layout/ | Magic Tcl scripts of pa_switch and pa_bank, their make rules, the PNG script |
| benches/ | the chain bench (chain.sh and its decks), comparator, sampler, driver, powerup, bank, switch, load_q, switch_fom; the load network |
| rtl/ | the search and its d_cosim wrapper |
| measure/ | the chain bench's measurements, with tests in tests/ |
| study/ | the class-E load study and the resonant-gate study |
| signoff/ | the configurations, the copy of the locked limits, the pending list |
| crossings/ | the configuration of the crossing corners |
| doc/ | design notes, design review, design failures, attempts records, figures |
