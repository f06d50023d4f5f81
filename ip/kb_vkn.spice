* ============================================================================
* kb_vkn.spice  sink cascode-gate (Vk) generator
* ============================================================================

.subckt kb_vkn vss vkn
* MK: one MD finger at 10x its current density, VDS(MB) 0.11 .. 0.18 V
XMK vkn vkn vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends kb_vkn
