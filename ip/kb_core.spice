* ============================================================================
* kb_core.spice  drawn core: reference, Vkn generator, sink bank
* ============================================================================

.subckt kb_core vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en
XREF vdd vss pdn pdb nb pb nbs vkn pbs vkp trim0 trim1 trim2 trim3 kb_ref
XVKN vss vkn kb_vkn
XSNK vss pdn nbs vkn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en vdd pbs pdb kb_sink
.ends kb_core
