// params.svh of the budget test case, read only by a stand-in model
localparam real OTA1_GAIN = 3.0e4;
