* kb_vkp: the source bank's cascode-gate (Vk) generator, the PMOS image of kb_vkn.
* Ports: vdd vkp. Fed with 5 uA by the NMOS leg of kb_ref that pulls out of vkp.
* MKP is one finger of the pfet_01v8_lvt finger (W 2 L 0.5) that MC_p, MD_p and the reference's PMOS
* cascodes are made of: the same type on both sides of eq. (1.14), one model bin.
.subckt kb_vkp vdd vkp
* MKP: diode, one finger at 8x the cascodes' current density; VSD(MB_p) 0.15 V at tt, 0.12 .. 0.20 V
* (kbias.size)
XMKP vkp vkp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends kb_vkp
