* model card of the block runs at ss_hot (model bench, signoff sim ... model --corner ss_hot, extracted switch and bank)
.model begzeta begzeta_model (
+ ron=4.31383
+ vth=0.722309484
+ isat=0.0696274
+ alpha=1.62416764
+ vgate=1.5
+ cgd=2.78304e-13
+ cchannel=1.622932e-12
+ cdrain=6.14573e-13
+ cdrain_zero=6.67603e-13
+ cdrain_high=5.55713e-13
+ vcdrain=0.72
+ vcdrain_high=2.16
+ cbank=6.75063e-13
+ cunit=3.1081e-14
+ qbank=464.820687
+ qunit=15.5290301
+ lfeed=5.53999714e-09
+ rfeed=1.88741666
+ rfeed_parallel=1911.01173
+ rload=10.5525
+ xload=23.2508
+ lload=2.99983586e-09
+ load_efficiency=0.68379223
+ trise=9.9655e-11
+ tfall=1.22213e-10
+ duty=0.545695
+ pgate=0.054874
+ )
