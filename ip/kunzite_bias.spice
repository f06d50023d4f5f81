* ============================================================================
* kunzite_bias.spice  bias macro top level
* ============================================================================

.subckt kunzite_bias vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en
XCORE vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en kb_core
XVKP vdd vkp kb_vkp
XSRC vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3 isrc0_en isrc1_en isrc2_en isrc3_en nbs kb_src
XSTART vdd vss pdn nb pb vkn vkp nbs pbs kb_startup
XPD vdd vss pd pdn pdb nb pb nbs vkn pbs vkp kb_pd
.ends kunzite_bias
