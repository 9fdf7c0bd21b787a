"""ONEQT trim procedure, benches and measurements."""
