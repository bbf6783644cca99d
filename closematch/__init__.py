"""Scripts, measurements and model of the closematch_lna macro."""
