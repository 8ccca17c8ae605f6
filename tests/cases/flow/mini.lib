/* Minimal functional Liberty for the flow's unit tests (roles only, no timing). */
library (mini) {
  time_unit : "1ns"; capacitive_load_unit (1,pf); voltage_unit : "1V";
  cell (INV_1) { area : 14.5; pin (A) { direction : input; } pin (Y) { direction : output; function : "!A"; } }
  cell (BUF_2) { area : 29.0; pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
  cell (CLKBUF_4) { area : 50.8; pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
  cell (BUFX_0) { area : 5.0; dont_use : true; pin (A) { direction : input; } pin (X) { direction : output; function : "A"; } }
  cell (TIEHI) { area : 21.8; pin (L_HI) { direction : output; function : "1"; } }
  cell (TIELO) { area : 21.8; pin (L_LO) { direction : output; function : "0"; } }
  cell (TAP) { area : 3.6; }
  cell (FILL_1) { area : 3.6; }
  cell (FILL_4) { area : 14.5; }
}
