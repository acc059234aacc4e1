// ============================================================================
// dhp_settle_pkg.sv     settling counts of the channel after each change
// ============================================================================

`timescale 1ps / 1ps

// Symbols that the valid flag of dhp_decision, the logic bench and the trim
// search skip before they trust a decision. tools/stimulus.py
// (SETTLE_SYMBOLS) holds the same counts for the bench plans, and
// tests/test_trim_search.py checks that the two agree.
package dhp_settle_pkg;

  // Full-rate symbols after a change to full-rate
  localparam int unsigned FR_SETTLE    = 8;

  // Low-power symbols after a change to low-power
  localparam int unsigned LP_SETTLE    = 3;

  // Full-rate symbols after reset, which runs in full-rate and is no change
  // of mode
  localparam int unsigned RESET_SETTLE = 2;

endpackage
