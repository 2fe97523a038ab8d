# Begzeta

Begzeta is the gate-drive and switching core of a self-tuning class-E output stage for a 2.4 GHz
Bluetooth transmitter on IHP SG13G2. An LV driver on the LO supply drives the last stage of a
1000 um thick-oxide NMOS switch, and a 4-bit MIM bank sits in shunt with its drain. At the start of
each burst a successive-approximation search trims the bank: at each switch turn-on a sampling
comparator reads the drain against 8 % of VDD, and the search keeps the largest code that still
switches at zero voltage. The load outside the core is the RF-choke class E (choke, series
resonator, L-match to 50 ohm, Q = 15). The switch (with its last stage and gate sense) and the
bank are drawn in Magic and simulated extracted; the driver, the bank-bit shifters and the
comparator are schematics; the search is SystemVerilog acting through ngspice's d_cosim. A
Verilog-A model (OpenVAF) gives Pout, efficiency and the turn-on voltage from the code, VDD and the
corner's block parameters. The datasheet is doc/datasheet.md.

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

Figures from one run of `bash .ci/run` on a clean clone of commit f567eb3 (2026-12-26, with
../shared beside it): the chain and model benches on the drawn, extracted pa_switch and pa_bank
with the driver, bank shifters and comparator as schematics, the search acting through d_cosim.
No circuit has changed since that commit. "open" rows stand on signoff/pending with their
reasons and analysis.

| figure | tt | ss_cold | ss_hot | ff_cold | limit | row |
|---|---|---|---|---|---|---|
| Pout after the search | 8.09 dBm | 5.44 dBm | 3.18 dBm | 10.88 dBm | >= 8 dBm | function_tt met; pout open at ss, at vdd 0.72 V and where vgd is not paired with vlo (below) |
| overall efficiency | 6.4 % | 5.2 % | 3.3 % | 9.1 % | >= 22 % | efficiency, open (out of reach) |
| drain efficiency | 38.0 % | 28.7 % | 22.9 % | 48.4 % | 45 % at tt (stretch) | drain_eff, printed |
| DC power, all rails (vgd + vlo) | 100.2 mW (38.4 + 44.9) | 67.5 mW | 64.0 mW | 134.5 mW | <= 60 mW at tt | pdc, open |
| peak drain voltage during a burst, every run | 2.42 V | 1.95 V | 1.70 V | 2.93 V | <= 3.6 V | vds_peak, met in a burst; a burst end rings higher (below) |
| turn-on voltage after the search | 6.3 % | 12.0 % | 31.9 % | 8.5 % | <= 15 % | von_trim, open at ss_hot and with vlo low against vgd (below) |
| turn-on voltage at code 8 | 13.9 % | 39.9 % | 39.4 % | 14.6 % | printed | von_mid |
| code_ref / searched code | 4 / 0 | none / 0 | none / 0 | none / 0 | within 1 LSB | code_error, open |
| sampling skew | +20.8 ps | no close | -7.1 ps | +19.2 ps | +-5 ps (budget) | - |
| Cd with wiring / literal C1 | 603 / 209 fF: 2.88 | 611 / 140 fF: 4.37 | 614 / 83 fF: 7.37 | 594 / 328 fF: 1.81 | <= 0.5 | cd_share, open (out of reach) |
| model against transistors, Pout, worst of codes 4, 8, 12 | 0.09 dB | 0.55 dB | 0.66 dB | 0.08 dB | <= 0.5 dB | model_pout, open at ss |
| model against transistors, turn-on voltage | 4.2 | 5.8 | 12.3 | 4.6 points of VDD | <= 5 | model_von (project), open at ss |
| comparator offset, sigma of 30 fixed-seed samples | 6.18 mV | - | - | - | <= 10 mV | offset, met |
| vdd current with vlo absent (power-up bench) | 67 to 173 mA over the corners | | | | <= 100 uA | powerup_ivdd, open |

The offset bench drives the comparator with the window edges that the core gives (the switch gate
and nd fitted to the chain at tt, ts through a copy of the gate sense) and finds each sample's trip
by bisection to 0.25 mV. The logic bench around the model (16 grid points whose model best code
is 0 to 15, and six cases) gave 0 failures with one listed miss (design notes, section Logic bench
and flow), and the reset test 0 unknown outputs. The search through the kit's OpenROAD flow routed
with 0 violations, setup slack 1.80 ns and hold slack 0.133 ns at the slow and fast corners with
5 % derates. The band sweep (`make band`, outside CI, run with the comparator before its present
sizing) gave a Pout spread of 0.28 dB at tt. pa_switch and pa_bank pass DRC and LVS
(signoff/pa_switch.toml: switch_ron 2.68 ohm at tt, 4.41 ohm at ss_hot; signoff/pa_bank.toml: Q of
the switched bank 15.5 at ss_hot, extracted).

In the forced-code runs the comparator reads "below" only at code 0 at tt (and once of three
decisions at code 1) and "above" at every other code and corner; its window closes ~20 ps late at
tt and ff_cold and does not open at ss_cold. The search therefore ends at code 0, which at tt still
gives 8.09 dBm, so function_tt is met on the extracted core. Why the open rows are out of reach is
in the design notes and the attempts records. The datasheet (doc/datasheet.md) gives the curves.

The corners move vlo and vgd together, and the figures hold only for those pairings: the gate
path's pull-up is driven from vlo while its source is at vgd (the level shifter is not built). With
vlo high against vgd the gate's duty collapses and Pout falls below 8 dBm, and with vlo low against
vgd the switch turns on hard and von_trim fails, at typical process too; the chain bench has not
been run at these pairings. Pout also fails at vdd 0.72 V at typical process, since it goes with
VDD squared and tt is 0.09 dB above the limit at 0.80 V. The peak drain voltage is that of a
running burst: a burst end (en is asynchronous to lo) that cuts a gate pulse short rings the drain
higher, close to the 3.6 V limit at ff_cold, and no bench runs a burst end.

CI time: the run of f567eb3 took 6919 s of wall and 43,368 CPU-s on 8 cores (begzeta.toml alone
6821 s, 43,169 CPU-s), close to CI's two hours and far above the 12,000 CPU-s that a 2-core
machine needs to finish inside them.

![chain waveforms](doc/chain_tt.png)

## Commands

The project needs ngspice, Icarus Verilog, OpenVAF, Yosys, OpenROAD with its flow scripts
(FLOW_HOME), Magic, Netgen, KLayout, the IHP SG13G2 kit under PDK_ROOT and `signoff`, the
project's tested sign-off command (`signoff help`), all on this kind of machine. Two commands do
all the set-up on a fresh machine (they build the search for d_cosim, the model and the two
layouts, and install the Python packages that measure/ and the tests import: numpy, pytest,
matplotlib):

    make chain    # the main job: the whole chain at typical (signoff sim signoff/begzeta.toml chain --corner tt)
    make test     # what CI runs: the logic benches, the unit tests, signoff run on each configuration in signoff/

Further targets: `make model` (the compiled model), `make sweep` (the model over code, supply,
temperature and corner), `make band` (the search at 2.40, 2.44 and 2.48 GHz at tt, a sweep too long
for CI), `make datasheet RUN="..."` (the datasheet's curves from the last whole signoff run and the
sweep), `make flow` (the search through the kit's OpenROAD flow), `make study`, `make
study-resonant`, `make crossings` (each block's shortest bench at the crossings of the supply and
process ranges, outside CI), `make layout` and `make layout-png`.

## Sign-off

`signoff run` judges every configuration in signoff/: begzeta.toml (kind models: the whole core at
the four locked corners: the chain on the extracted switch and bank, the model against it, the
logic bench around the model and the search through the OpenROAD flow), pa_switch.toml and
pa_bank.toml (kind analog: DRC, LVS and one row on the drawn block). Its last line is the verdict,
and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on
signoff/pending, the list of what is unmet or not built yet, which CI prints.

## Layout of the repository

| path | what |
|---|---|
| cells/ | the leaf cells, hand-written SPICE: driver, pa_switch, pa_bank, bankshift, comparator |
| begzeta.spice | the top: the cells, the four bank-bit shifters, estimated wire loads |
| layout/ | Magic Tcl scripts of pa_switch and pa_bank, their make rules, the PNG script |
| benches/ | the chain, model, band and logic benches (command benches and their decks), comparator, sampler, driver, powerup, bank, switch, load_q, switch_fom; the load network |
| model/ | the Verilog-A model, its make rules and the sweep |
| rtl/ | the search and its d_cosim wrapper |
| flow/ | the search through the kit's OpenROAD flow: configuration, constraints, report reader |
| measure/ | the benches' measurements and the datasheet's curves, with tests in tests/ |
| study/ | the class-E load study and the resonant-gate study |
| signoff/ | the configurations, the copy of the locked limits, the pending list |
| sweeps/, crossings/ | configurations run outside CI: the band sweep, the crossing corners |
| doc/ | datasheet, design notes, design review, design failures, attempts records, figures |
