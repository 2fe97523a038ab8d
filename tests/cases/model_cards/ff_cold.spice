* model card of the block runs at ff_cold (model bench, signoff sim ... model --corner ff_cold, extracted switch and bank)
.model begzeta begzeta_model (
+ ron=1.94976
+ vth=0.508338751
+ isat=0.197402
+ alpha=1.72699603
+ vgate=1.8
+ cgd=2.8923e-13
+ cchannel=1.84132e-12
+ cdrain=5.94488e-13
+ cdrain_zero=6.49379e-13
+ cdrain_high=5.28949e-13
+ vcdrain=0.88
+ vcdrain_high=2.64
+ cbank=5.93411e-13
+ cunit=2.3738e-14
+ qbank=652.482788
+ qunit=39.3896751
+ lfeed=5.53999714e-09
+ rfeed=1.88741666
+ rfeed_parallel=1911.01173
+ rload=13.3928
+ xload=19.064
+ lload=2.90226214e-09
+ load_efficiency=0.751082542
+ trise=6.08991e-11
+ tfall=4.09295e-11
+ duty=0.447197
+ pgate=0.109001
+ )
