* ============================================================================
* trim.spice  The trim pins at the reset code, as the chip's register drives them
* ============================================================================
* kb_trim_reset: the always-on register's four outputs at the reset code 0110, each through
* 1 kOhm: a high bit to the register's rail (the bench's supply source), a low bit to ground.
.subckt kb_trim_reset rail gnd trim0 trim1 trim2 trim3
Rt0 gnd trim0 1k
Rt1 rail trim1 1k
Rt2 rail trim2 1k
Rt3 gnd trim3 1k
.ends kb_trim_reset
