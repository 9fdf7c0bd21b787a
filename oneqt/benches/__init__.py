"""Command benches that signoff runs once for each corner and sample."""
