* ============================================================================
* kb_vkp.spice  source cascode-gate (Vk) generator
* ============================================================================

.subckt kb_vkp vdd vkp
* MKP: one MD_p finger at 8x its current density, VSD(MB_p) 0.12 .. 0.20 V
XMKP vkp vkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kb_vkp
