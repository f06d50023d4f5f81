* Test input for kbias.measure.flatten: the circuit of core_hand.spice, flat,
* written as an extractor writes it: devices renumbered X0..X15, unlabelled
* inner nets renamed, sizes with unit suffixes, parasitic capacitors.
.SUBCKT KB_CORE VDD VSS PD OUT0 OUT1
X0 a_330_n48# a_330_n48# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16e+12p pd=8.58e+06u
+ as=1.16e+12p ps=8.58e+06u w=4e+06u l=2e+06u
X1 xsnk_c1 nbs VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
X2 OUT1 nb xsnk_c1 VSS sky130_fd_pr__nfet_01v8 ad=2.32e+12p pd=1.658e+07u as=2.32e+12p ps=1.658e+07u w=8e+06u l=1e+06u
X3 nb PD VSS VSS sky130_fd_pr__nfet_01v8 ad=1.218e+11p pd=1.42e+06u as=1.218e+11p ps=1.42e+06u w=420000u l=150000u
X4 xsnk_c1 nbs VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
X5 xref_mid VSS VSS sky130_fd_pr__res_high_po_0p35 l=2e+07u
X6 nbs a_330_n48# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=2e+06u
X7 a_n210_120# nbs VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
X8 nbs nbs xref_mid VSS sky130_fd_pr__nfet_01v8 ad=2.9e+11p pd=2.58e+06u as=2.9e+11p ps=2.58e+06u w=1e+06u l=4e+06u
X9 a_330_n48# VDD sky130_fd_pr__cap_mim_m3_1 l=1e+07u w=1e+07u
X10 nb nb VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
X11 xsnk_c1 nbs VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
X12 nb a_330_n48# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=2e+06u
X13 OUT0 nb a_n210_120# VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=1e+06u
X14 a_330_n48# a_330_n48# VDD VDD sky130_fd_pr__pfet_01v8 ad=1.16e+12p pd=8.58e+06u as=1.16e+12p ps=8.58e+06u w=4e+06u l=2e+06u
X15 xsnk_c1 nbs VSS VSS sky130_fd_pr__nfet_01v8 ad=5.8e+11p pd=4.58e+06u as=5.8e+11p ps=4.58e+06u w=2e+06u l=4e+06u
C0 nb VSS 1.21f
C1 a_330_n48# VDD 3.4f
.ENDS
