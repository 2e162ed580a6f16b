// Test input: the output clamp upside down, given past the parameter file
defparam dut.VOUT_MIN = 0.5;
defparam dut.VOUT_MAX = 0.4;
