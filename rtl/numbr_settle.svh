// Bias settle of a load in cycles of CLK, for the sequencer, its benches and the decks.

`ifndef NUMBR_SETTLE_SVH
`define NUMBR_SETTLE_SVH

// cycles from EN to the first address, every column off
`define NUMBR_N_SETTLE 5

`endif
