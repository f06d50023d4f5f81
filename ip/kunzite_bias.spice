* ============================================================================
* kunzite_bias.spice  bias macro top level
* ============================================================================

.subckt kunzite_bias vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en
XCORE vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en kb_core
XVKP vdd vkp kb_vkp
XSRC vdd vss pdn pdb pbs vkp isrc0 isrc1 isrc2 isrc3 isrc0_en isrc1_en isrc2_en isrc3_en nbs kb_src
XSTART vdd vss pdn nb pb vkn vkp nbs pbs kb_startup
XPD vdd vss pd pdn pdb nb pb nbs vkn pbs vkp kb_pd
* estimated wire loads between blocks
Cw_pdn pdn vss 10f
Cw_pdb pdb vss 10f
Cw_nb nb vss 10f
Cw_pb pb vss 10f
Cw_nbs nbs vss 10f
Cw_vkn vkn vss 10f
Cw_pbs pbs vss 10f
Cw_vkp vkp vss 10f
Cw_pd pd vss 10f
* estimated wire loads on the pins
Cw_isnk0 isnk0 vss 10f
Cw_isnk1 isnk1 vss 10f
Cw_isnk2 isnk2 vss 10f
Cw_isnk3 isnk3 vss 10f
Cw_isnk4 isnk4 vss 10f
Cw_isnk5 isnk5 vss 10f
Cw_isnk6 isnk6 vss 10f
Cw_isnk7 isnk7 vss 10f
Cw_isrc0 isrc0 vss 10f
Cw_isrc1 isrc1 vss 10f
Cw_isrc2 isrc2 vss 10f
Cw_isrc3 isrc3 vss 10f
* estimated wire loads on the enable pins
Cw_isnk0_en isnk0_en vss 10f
Cw_isnk1_en isnk1_en vss 10f
Cw_isnk2_en isnk2_en vss 10f
Cw_isnk3_en isnk3_en vss 10f
Cw_isnk4_en isnk4_en vss 10f
Cw_isnk5_en isnk5_en vss 10f
Cw_isnk6_en isnk6_en vss 10f
Cw_isnk7_en isnk7_en vss 10f
Cw_isrc0_en isrc0_en vss 10f
Cw_isrc1_en isrc1_en vss 10f
Cw_isrc2_en isrc2_en vss 10f
Cw_isrc3_en isrc3_en vss 10f
.ends kunzite_bias
