* ============================================================================
* enables.spice  The enable pins, every output on
* ============================================================================
* kb_en_on: the chip's twelve enable outputs, each high through 1 kOhm from the register's rail
* (the bench's supply source).
.subckt kb_en_on rail isnk0_en isnk1_en isnk2_en isnk3_en isnk4_en isnk5_en isnk6_en isnk7_en isrc0_en isrc1_en isrc2_en isrc3_en
Re0 rail isnk0_en 1k
Re1 rail isnk1_en 1k
Re2 rail isnk2_en 1k
Re3 rail isnk3_en 1k
Re4 rail isnk4_en 1k
Re5 rail isnk5_en 1k
Re6 rail isnk6_en 1k
Re7 rail isnk7_en 1k
Re8 rail isrc0_en 1k
Re9 rail isrc1_en 1k
Re10 rail isrc2_en 1k
Re11 rail isrc3_en 1k
.ends kb_en_on
