* kb_core: the drawn unit: the reference (kb_ref), the sink bank's Vk generator (kb_vkn) and the sink
* bank (kb_sink). Ports: vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 .. isnk7.
.subckt kb_core vdd vss pdn pdb nb pb nbs vkn pbs vkp isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7
XREF vdd vss pdn pdb nb pb nbs vkn pbs vkp kb_ref
XVKN vss vkn kb_vkn
XSNK vss pdn nbs vkn isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 kb_sink
.ends kb_core
