* Extracted-style kunzite_bias with known pin capacitances (written for tests/test_ripple.py)
.subckt kunzite_bias vdd vss pd isnk0 isnk1 isnk2 isnk3 isnk4 isnk5 isnk6 isnk7 isrc0 isrc1 isrc2 isrc3 trim0 trim1 trim2 trim3 isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en
C0 isnk0 isnk1 1f
C1 isnk0 vss 3f
C2 isnk5 vkn 4.5e-15
C3 vkn vss 20f
C4 isrc2 vdd 5.5f
C5 isrc0 isrc0_en 0.25f
C6 isnk7 vss 2f
.ends
