"""Post-processing of the wasiq testbenches."""
