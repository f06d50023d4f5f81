kunzite-bias model fixture: output and supply currents in power-down, pins held at 0.9 V
* ============================================================================
* model_pd.spice  Power-down currents for the model fit
* ============================================================================
.include dut.spice
.include $ROOT/benches/trim.spice
.include $ROOT/benches/enables.spice
.option method=gear

* supply and PD rise together, PD through 1 kOhm
vsup vdd 0 pwl(0 0 10u {vdd})
vmdd vdd vddm 0
vpd pdrv 0 pwl(0 0 10u {vdd})
rpd pdrv pd 1k
xdut vddm 0 pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kunzite_bias
xtrim vdd 0 trim0 trim1 trim2 trim3 kb_trim_reset
xen vdd isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en kb_en_on

* pins held at 0.9 V
vh0 isnk0 0 0.9
vh1 isnk1 0 0.9
vh2 isnk2 0 0.9
vh3 isnk3 0 0.9
vh4 isnk4 0 0.9
vh5 isnk5 0 0.9
vh6 isnk6 0 0.9
vh7 isnk7 0 0.9
vh8 isrc0 0 0.9
vh9 isrc1 0 0.9
vh10 isrc2 0 0.9
vh11 isrc3 0 0.9

.control
set num_threads=1
set wr_singlescale
tran 100n 60u uic
wrdata model_pd.txt i(vmdd) i(vh0) i(vh1) i(vh2) i(vh3) i(vh4) i(vh5) i(vh6) i(vh7) i(vh8) i(vh9) i(vh10) i(vh11)
.endc
.end
