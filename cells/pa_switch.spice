* the class-E switch, its last gate-drive stage and the gate sense
* vlo absent: gp and nd sit at 0 V, so the pull-up is on and the gate sits at vgd (open item, the
* power-up rows)
.subckt pa_switch gp nd gate drain ts vlo vgd vss
* the switch
* W = 1000 um: Ron = 2670 ohm*um / 1000 um = 2.7 ohm at tt with the gate at 1.65 V (class-E load
* study); Cd ~0.4 pF. Ten repeated instances of 100 um (12 fingers of 8.3 um): the kit's thick-oxide
* model puts a fixed gate resistance (rgo) on each instance, so one 125-finger instance sees its
* 2.1 pF of gate through ~35 ohm (~75 ps); ten instances bring that to ~7 ps (device study at tt)
XMsw1 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw2 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw3 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw4 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw5 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw6 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw7 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw8 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw9 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
XMsw10 drain gate vss vss sg13_hv_nmos w=100u l=0.45u ng=12
* pull-up: HV PMOS, gate gp (0 .. vlo from the driver's LV taper)
* 1792 um (28 repeated instances of 64 um, 8 fingers): ~35 uA/um at |Vgs| = 1.65 V into the gate's
* ~3.3 pF (switch, drains, Miller); 1664 um gave 80.5 ps rise, 1792 um 76 ps (study at tt). Off at
* gp = vlo: |Vgs| = vgd - vlo = 0.45 V at tt, below the ~0.7 V threshold (12 uA leak at gp 1.15 V)
XMlp1 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp2 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp3 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp4 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp5 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp6 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp7 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp8 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp9 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp10 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp11 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp12 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp13 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp14 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp15 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp16 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp17 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp18 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp19 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp20 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp21 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp22 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp23 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp24 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp25 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp26 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp27 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
XMlp28 gate gp vgd vgd sg13_hv_pmos w=64u l=0.45u ng=8
* pull-down: LV switch under an HV cascode whose gate sits at vlo
* cascode 1664 um (26 x 64 um), LV 832 um (half: ~3x stronger per um at the same gate voltage):
* ~70 mA at tt; 1536 um gave 60.9 ps fall, 1664 um 58.2 ps (study at tt)
XMll xn nd vss vss sg13_lv_nmos w=832u l=0.13u ng=156
XMlc1 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc2 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc3 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc4 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc5 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc6 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc7 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc8 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc9 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc10 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc11 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc12 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc13 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc14 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc15 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc16 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc17 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc18 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc19 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc20 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc21 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc22 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc23 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc24 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc25 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
XMlc26 gate vlo xn vss sg13_hv_nmos w=64u l=0.45u ng=8
* gate sense: the gate passed to ts through a thick-oxide NMOS whose own gate sits at vgd, so ts
* follows the gate up to vgd minus a threshold (below vlo at every supply pairing); 60 um keeps ts
* within a few ps of the gate into the comparator's window gate
XMsense ts vgd gate vss sg13_hv_nmos w=60u l=0.45u ng=12
.ends pa_switch
