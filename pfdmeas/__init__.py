"""Post-processing of the pomflashdriver testbenches."""
