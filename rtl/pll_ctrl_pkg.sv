// Sequence lengths, count targets and trim constants of pll_ctrl.
package pll_ctrl_pkg;

  // SEQUENCE, IN LOGIC CYCLES
  localparam int POWERUP_CYCLES = 1280;
  localparam int BAND_SETTLE = 16;
  localparam int COARSE_WINDOW = 128;
  localparam int COARSE_STEPS = 3;
  localparam int FINE_WINDOW = 256;
  localparam int FINE_STEPS = 2;
  localparam int GAIN_SETTLE = 32;
  localparam int GAIN_WINDOW = 1024;
  localparam int TRIM_CYCLES = 16;
  localparam int CLOSE_CYCLES = 128;
  localparam int LOCK_WINDOW = 128;
  localparam int LOCK_TIMEOUT = 4096;   // from closing to lock

  // COUNTS
  // Both edges of cnt_clk are counted, so a window of W logic cycles reads 2 W at 5.0 GHz.
  localparam int COUNTS_PER_CYCLE = 2;
  localparam int COUNTER_BITS = 12;     // each edge's counter, saturating
  localparam int LOCK_TARGET = COUNTS_PER_CYCLE * LOCK_WINDOW;
  localparam int LOCK_TOLERANCE = 1;
  localparam int LOCK_WINDOWS = 3;
  localparam int LOL_OFFSET = 3;
  localparam int LOL_WINDOWS = 2;
  localparam int LOL_SLIP = 3;         // counts gained or lost in all since lock
  localparam int WATCHDOG_CYCLES = 8;   // cnt_clk cycles without logic_clk

  // TRIM
  // icp = round(K_T / dn) - ICP_OFFSET. DN_MIN and DN_MAX are the gain counts for which that code lies in
  // 0 to 31, so the range is checked before any division. K_T is 500 divided by the detector and pump's
  // measured slope at the lock point, 1.14 times I_cp at typical.
  localparam int K_T = 440;
  localparam int ICP_OFFSET = 5;
  localparam int ICP_DEFAULT = 9;
  localparam int DN_MIN = 13;           // round(440 / 13) - 5 = 29, and 12 gives 32
  localparam int DN_MAX = 97;           // round(440 / 97) - 5 = 0
  localparam int BAND_DEFAULT = 16;

endpackage
