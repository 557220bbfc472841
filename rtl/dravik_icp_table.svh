// Provisional ICP table, to be replaced by the file that model/icp_table.py generates.

localparam int GAIN_CYCLES = 1024;  // REF cycles of each gain count

// Ascending thresholds on the count difference at VHI minus VLO
localparam int THRESHOLD_0 = 173;
localparam int THRESHOLD_1 = 208;
localparam int THRESHOLD_2 = 261;

// A band step moves the estimated difference by 1/2**GAIN_STEP_SHIFT of itself
localparam int GAIN_STEP_SHIFT = 3;
