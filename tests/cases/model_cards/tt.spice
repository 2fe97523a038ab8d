* model card of the block runs at tt (model bench, signoff sim ... model --corner tt, extracted switch and bank)
.model begzeta begzeta_model (
+ ron=2.67593
+ vth=0.650530837
+ isat=0.126944
+ alpha=1.6708456
+ vgate=1.65
+ cgd=2.84376e-13
+ cchannel=1.736908e-12
+ cdrain=6.0413e-13
+ cdrain_zero=6.56393e-13
+ cdrain_high=5.42192e-13
+ vcdrain=0.8
+ vcdrain_high=2.4
+ cbank=6.3377e-13
+ cunit=2.7492e-14
+ qbank=557.095936
+ qunit=26.7546791
+ lfeed=5.53999714e-09
+ rfeed=1.88741666
+ rfeed_parallel=1911.01173
+ rload=11.8096
+ xload=21.2909
+ lload=2.95793049e-09
+ load_efficiency=0.717566111
+ trise=7.53502e-11
+ tfall=6.63046e-11
+ duty=0.46551
+ pgate=0.0832657
+ )
