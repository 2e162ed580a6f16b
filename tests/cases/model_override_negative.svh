// Test input: a negative local-loop crossing given past the parameter file
defparam dut.F_U = -0.54e6;
