// Test input: the model on its own defaults, no figure overridden
