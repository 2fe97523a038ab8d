# Begzeta datasheet

Begzeta is the gate-drive and switching core of a self-tuning class-E output stage for a 2.4 GHz
Bluetooth transmitter on IHP SG13G2. It contains a gate driver on the LO supply, a 1000 um
thick-oxide NMOS switch with its last drive stage and gate sense, a 4-bit binary MIM bank in shunt
with the drain, four bank-bit level shifters and a sampling comparator. A successive-approximation
search (synthesisable SystemVerilog) sets the bank code at the start of each burst. At each switch
turn-on the comparator reads the drain against 8 % of VDD, and the search keeps the largest code at
which the stage still switches at zero voltage.

The RF choke, the series resonator and the L-match to 50 ohm are placed outside the core. The
figures below were simulated with the load of the chain testbench (choke 5.54 nH, resonator
7.67 pF and 1.94 nH, L-match 1.225 nH and 2.88 pF, every inductor at Q = 15, capacitors of the
kit's cap_cmim).

## Block diagram

```
 lo --+
 en --+--> driver ----gp----> pa_switch ----gate----> 10 x 100 um HV NMOS ---+---- drain ----> load
           (LV, vlo) --nd-->  (last stage on vgd,                            |
               |              gate sense) ---ts---+                          +---- pa_bank
               |                                  |                          |     (MIM bank)
               +------------------idle----------> comparator <----drain------+        ^
 vdd pin --> 2/25 divider ----------------------> (samplers,                          | b3..b0 (vgd)
 clk (LO/16) -----------------------------------> StrongARM) ---cmp---+        4 x bankshift
                                                                      |               ^
                                                                      v               | c3..c0 (vlo)
                       rst_n, start, force_en, force_code ---> begzeta_search ---code-+
                                                               (RTL)  ---> done
```

pa_switch contains the last drive stage, the gate sense and the switch itself. The comparator's
sampling window opens as nd falls and closes as the sensed gate (ts) rises, so the drain is sampled
at the switch's turn-on. The load is outside the core.

## Pins

The analog core is the subcircuit `begzeta` in begzeta.spice.

| pin | direction | domain | function |
|---|---|---|---|
| lo | input | vlo | LO square wave, 2.40 to 2.48 GHz; the gate follows it while en is high |
| clk | input | vlo | LO/16, phase-locked to lo; clocks the comparator's decision and the search |
| en | input | vlo | burst enable; low holds the gate low (idle) |
| c0, c1, c2, c3 | input | vlo | bank code, c3 the MSB; each bit adds 2^k unit cells to the shunt bank |
| drain | inout | up to 3.6 V | switch drain and bank; connects to the RF choke and the series resonator |
| vdd | input | 0.72 to 0.88 V | drain supply, sensed at its pin ahead of the choke for the comparator's threshold |
| cmp | output | vlo | comparator decision, 1 when the drain was below 8 % of VDD at turn-on |
| vlo | supply | 1.08 to 1.32 V | LO-domain supply: driver, comparator latch, bank-bit shifter inputs |
| vgd | supply | 1.50 to 1.80 V | gate-drive supply: last stage, gate sense, bank switches |
| vss | ground | 0 V | common ground |

The search module `begzeta_search` has these ports:

| port | direction | function |
|---|---|---|
| clk | input | LO/16 |
| rst_n | input | asynchronous reset, low active, release synchronised to clk |
| start | input | a rising edge starts a search; synchronised by two flops |
| cmp | input | from the core's cmp; synchronised by two flops |
| force_en | input | when high, force_code is placed on code from the next clk edge |
| force_code[3:0] | input | code used while force_en is high |
| code[3:0] | output | bank code to c3..c0; changes only at a clk edge, all bits at once |
| done | output | high from the end of a search to the next start edge |

## Operating conditions

| quantity | min | typical | max | unit |
|---|---|---|---|---|
| drain supply vdd | 0.72 | 0.80 | 0.88 | V |
| LO supply vlo | 1.08 | 1.20 | 1.32 | V |
| gate-drive supply vgd | 1.50 | 1.65 | 1.80 | V |
| temperature | 0 | 27 | 85 | C |
| LO frequency | 2.40 | 2.44 | 2.48 | GHz |

The characteristics are given at four corners:

| corner | process | vdd | vlo | vgd | temperature | resistors, capacitors, HBT |
|---|---|---|---|---|---|---|
| tt | typical | 0.80 V | 1.20 V | 1.65 V | 27 C | typical |
| ss_cold | slow | 0.72 V | 1.08 V | 1.50 V | 0 C | worst case |
| ss_hot | slow | 0.72 V | 1.08 V | 1.50 V | 85 C | worst case |
| ff_cold | fast | 0.88 V | 1.32 V | 1.80 V | 0 C | best case |

The corners move vlo and vgd together, and the characteristics hold only for those pairings. The
pull-up of the gate path is driven from vlo while its source is at vgd (the cross-coupled level
shifter is not built), so the gate's edges and duty follow vgd against vlo. With vlo high against
vgd (vlo 1.32 V, vgd 1.50 V) the gate's duty collapses (30.3 % at fs 85 C in the driver bench,
schematic; design notes, section Crossings) and Pout falls below 8 dBm, at typical process too. With
vlo low against vgd (vlo 1.08 V, vgd 1.80 V) the gate stays high for most of the period and the
switch turns on with the drain well above the turn-on voltage limit (hard switching), so von_trim
fails, at typical process too. The chain testbench has not been run at these pairings. Pout also
fails at vdd 0.72 V at typical process: it goes with VDD squared, and at tt it is 0.09 dB above the
limit at 0.80 V (run A), where 0.72 V takes about 0.9 dB away (20 log(0.80/0.72)).

## Trim sequence

A burst is started by asserting en, which lets lo reach the gate. The search is started by a
rising edge on start once the stage runs. Bit 3 is tried first. Each trial code is held for 10 clk
cycles (160 LO cycles), so that the output settles, and cmp is taken by the synchroniser 128 LO
cycles after the trial code was applied. At the decision the bit is kept when cmp is 1 and cleared
otherwise, and the next bit is tried. After bit 0, done is asserted and the code holds until the
next rising edge of start.

| event | clk cycles after start rises | LO cycles | at 2.44 GHz |
|---|---|---|---|
| start seen and bit 3 applied | at most 3 | at most 48 | 19.7 ns |
| one decision | 10 | 160 | 65.6 ns |
| done asserted | at most 43 | at most 688 | 282 ns |

The force path serves characterisation. With force_en high, force_code is registered and placed
on code from the next clk edge, and the search's own code returns when force_en falls. A start edge
that is already high when rst_n is released counts as a rising edge.

## Power-up and power-down

vlo must be up before vdd and vgd are applied, and must stay up until both have been removed. With
vlo absent, the pull-up's gate sits at 0 V, the switch is turned on and the gate sits at vgd, so
67 to 173 mA is drawn from vdd over the four corners (power-up testbench: vdd and vgd up with vlo
at 0 V, then vlo rising over 1 us). en is held low while vlo rises. With vlo present and en low the
gate is held low by the pull-down.

## Electrical characteristics

Unless a row says otherwise, the figures come from the chain testbench in one CI run on a clean
clone of commit f567eb3 (run A below). In that run pa_switch and pa_bank were simulated as extracted
layout, the driver, the bank-bit shifters and the comparator as schematics, and the search acted
through ngspice's d_cosim. Every figure is at the searched code unless a row names a code. Min and
max are over the four corners, with the corner in parentheses.

| parameter | min | typical (tt) | max | unit | limit | run |
|---|---|---|---|---|---|---|
| Pout into 50 ohm after the search | 3.18 (ss_hot) | 8.09 | 10.88 (ff_cold) | dBm | >= 8 | A |
| overall efficiency, every rail | 3.3 (ss_hot) | 6.4 | 9.1 (ff_cold) | % | >= 22 | A |
| drain efficiency | 22.9 (ss_hot) | 38.0 | 48.4 (ff_cold) | % | 45 at tt (stretch) | A |
| DC power, every rail | 64.0 (ss_hot) | 100.2 | 134.5 (ff_cold) | mW | <= 60 at tt | A |
| DC power from vgd and vlo | | 38.4 + 44.9 | | mW | | A |
| peak drain voltage during a burst, every code and the search | 1.70 (ss_hot) | 2.42 | 2.93 (ff_cold) | V | <= 3.6 | A |
| turn-on voltage after the search | 6.3 (tt) | 6.3 | 31.9 (ss_hot) | % of VDD | <= 15 | A |
| turn-on voltage at code 8 | 13.9 (tt) | 13.9 | 39.9 (ss_cold) | % of VDD | | A |
| searched code | 0 | 0 | 0 | | | A |
| largest code below 8 % of VDD (code_ref) | | 4 | | | | A |
| sampling skew, window closing minus turn-on | -7.1 (ss_hot) | +20.8 | +20.8 (tt) | ps | | A |
| switch drain capacitance with wiring over C1 | 1.81 (ff_cold) | 2.88 | 7.37 (ss_hot) | | <= 0.5 | A |
| comparator offset, sigma of 30 fixed-seed samples | | 6.18 | | mV | <= 10 | A, comparator testbench |
| vdd current with vlo absent | 67 | | 173 | mA | <= 0.1 | A, power-up testbench |
| switch on-resistance (tt and ss_hot only) | | 2.68 | 4.41 (ss_hot) | ohm | | pa_switch configuration, extracted, run A |
| Q of the switched bank | 15.5 (ss_hot) | | | | | pa_bank configuration, extracted, run A |

At ss_cold, ss_hot and ff_cold no forced code brings the turn-on voltage below 8 % of VDD (lowest
12.0, 31.0 and 8.24 %), so code_ref has no value there. At ss_cold the comparator's window never
opens, so no skew is given for that corner.

The peak drain voltage is that of a running burst: en stays high to the end of every run. en is
asynchronous to lo, and a burst end that cuts a gate pulse short, while the choke carries its
current, rings the drain above its peak in the burst, close to the 3.6 V limit at ff_cold. No
testbench runs a burst end.

Run A: `bash .ci/run` on a clean clone of commit f567eb3, 6919 s of wall time on 8 cores. The
comparator testbench drives the comparator with the window edges that the core gives, fitted to the
chain at tt, and finds each sample's trip by bisection to 0.25 mV. The chain testbench runs 16
forced-code runs of 64 LO cycles and one search run of 770 LO cycles at each corner, and takes its
figures over the last 16 whole LO cycles of each run.

The bank's capacitance at the drain, from the bank testbench on the extracted pa_bank
(`signoff run signoff/pa_bank.toml`):

| corner | code 0 | code 15 | LSB | Q of the switched part |
|---|---|---|---|---|
| tt | 634 fF | 1046 fF | 27.5 fF | 26.8 |
| ss_cold | 671 fF | 1143 fF | 31.4 fF | 21.6 |
| ss_hot | 675 fF | 1141 fF | 31.1 fF | 15.5 |
| ff_cold | 593 fF | 949 fF | 23.7 fF | 39.4 |

## Band

The band testbench runs the chain's search run at 2.40, 2.44 and 2.48 GHz at one corner, the three
runs at once, and measures the searched code and Pout of each as the chain testbench does. Run B
was `signoff sim` of the band testbench at tt (pa_switch and pa_bank extracted, the other cells
schematics), on circuits unchanged from commit 13cf9eb, so with the comparator before its second
hold nodes were gated by clk; it has not been run with the present comparator.

| LO frequency | searched code | Pout | overall efficiency | turn-on voltage | run |
|---|---|---|---|---|---|
| 2.40 GHz | 0 | 8.21 dBm | 6.66 % | 11.9 % of VDD | B |
| 2.44 GHz | 0 | 8.10 dBm | 6.44 % | 6.1 % of VDD | B |
| 2.48 GHz | 0 | 7.94 dBm | 6.17 % | 1.7 % of VDD | B |

The spread of Pout over the band is 0.28 dB (stretch limit 1 dB). The search ends at code 0 at the
three frequencies, since the comparator read "above" at each of the four decisions. Pout falls
below 8 dBm at 2.48 GHz. Run B took 12618 CPU-s and 4272 s of wall time (three ngspice runs at once
on a shared 8-core machine).

## Model

model/begzeta.va is a Verilog-A model of the stage for OpenVAF (`make model` writes
build/model/begzeta.osdi), module `begzeta_model`. Its parameters are the corner's block
parameters (the switch's on-resistance, threshold and capacitances, the bank's fixed part, unit
and Q, the feed, the load's R and X, the gate's edges, duty and power), which the model bench
takes from block runs at the same corner.

| port | direction | function |
|---|---|---|
| b3, b2, b1, b0 | input | bank code bits, 1 above the parameter vbit (0.6 V) |
| vdd | input | drain supply, read at the pin |
| pout | output | Pout into 50 ohm, dBm as volts |
| eff | output | overall efficiency, % as volts |
| deff | output | drain efficiency, % as volts |
| von | output | drain voltage at switch turn-on, % of VDD as volts |

## Curves

Each curve says whether it comes from the transistors (the chain or band testbench) or from the
Verilog-A model (model/begzeta.va, swept over code, supply and corner). The transistor runs print
no efficiency at a forced code, so efficiency against code is shown from the model alone.

![Pout, efficiency and turn-on voltage against code](datasheet_code.png)

![Pout against LO frequency](datasheet_band.png)

![gate and drain at the searched code](datasheet_waveforms.png)

The curves are written by `python3 -m measure.datasheet` (`make datasheet`) from a signoff run
folder and the model's sweep, and name the run that made them: the code curves and the waveforms
come from the clean-clone CI run of 6e3c693 (transistors, extracted switch and bank) and `make
sweep` on the same circuit (model, block runs at 0, 27 and 85 C), before the switch's drain straps
were redrawn with 1 fF less wiring to vss; the printed figures of that run and of run A differ by at
most 0.2 points of VDD in turn-on voltage and about 0.01 dB in Pout. The band curve is from run B,
which used the comparator before its second hold nodes were gated by clk.

## Layout

pa_switch and pa_bank are drawn in Magic from the kit's device generators, and pass DRC and LVS.

![pa_switch layout](pa_switch_layout.png)

![pa_bank layout](pa_bank_layout.png)

## Rows not met

The rows below are not met in run A. Each is held on the pending list with its analysis, and the
attempts records give each attempt with its run and best figure.

| row | limit | best figure | analysis |
|---|---|---|---|
| pout | >= 8 dBm at every corner | 8.09 dBm at tt, 10.88 at ff_cold, 5.44 at ss_cold, 3.18 at ss_hot (run A) | The 1000 um switch is bounded by the DC power at tt, and the gate path's slow edges at ss (99/107 ps) leave no zero-voltage point at ss_hot. Also missed at typical process at vdd 0.72 V, and with vlo high against vgd, where the gate's duty collapses (operating conditions). |
| efficiency | >= 22 % at every corner | 9.1 % at ff_cold, 6.4 % at tt (run A); 25.4 % at 5.10 dBm with a resonant gate (study, ideal sources) | A hard-switched gate path costs 2.5 to 5 times Cg*vgd^2*f of the switch, about 83 mW at tt, where 22 % needs about one such unit. Out of reach after three recorded attempts. |
| von_trim | <= 15 % of VDD at every corner | 31.9 % at ss_hot (run A) | No forced code switches below 8 % of VDD at ss_hot (lowest 31.0 %), and the comparator reads "above" at every code. Also missed at typical process with vlo low against vgd, where the switch turns on hard (operating conditions). |
| code_error | <= 1 LSB | 4 LSB at tt (code_ref 4, searched 0; run A) | The comparator's window closes 19 to 21 ps late at tt and ff_cold and never opens at ss_cold, so the comparator reads "above" at every code but code 0 at tt and the search ends at code 0. A track-and-hold closed by the gate brought the skew to +1.6 to +5.4 ps but broke the offset row. |
| pdc | <= 60 mW at tt | 100.2 mW (run A) | 83.3 mW goes into the gate path, the only one found that switches at every corner. Two redesigns found a floor of about 2.5 times Cg*vgd^2*f (43 mW) beside 17 mW of drain power. |
| cd_share | <= 0.5 | 1.81 at ff_cold, 2.88 at tt (run A) | (Ron/R)(Cd/C1) is fixed by w*Ron*Cd of the thick-oxide switch; 300 to 400 um switches reach 1.4 to 1.5 at 4 to 5 dBm. Out of reach after three recorded attempts. |
| powerup_ivdd | <= 100 uA | 67 to 173 mA (run A) | With vlo absent the pull-up is on. A header in the pull-up's supply met the row but cost about 4 dB of Pout at ss; a capacitor-coupled pull-up gate held by a vgd-powered detector met it but the gate's level settled over more than 100 LO cycles. The supply order above avoids the state. |
| model_pout | <= 0.5 dB at every corner | 0.09 dB at tt, 0.08 at ff_cold, 0.55 at ss_cold, 0.66 at ss_hot (run C) | The model's trapezoidal gate misses the switch's slow and lagging turn-off at ss, so the model reads high there. Two recorded attempts. |
| model_von (project row) | <= 5 points of VDD | 4.3 at tt, 4.5 at ff_cold, 5.8 at ss_cold, 12.3 at ss_hot (run C) | The same cause as model_pout. |

Run C: the model bench (`signoff sim` at each corner, extracted switch and bank) while it was
built, the model against forced-code runs of 48 LO cycles at codes 4, 8 and 12.
