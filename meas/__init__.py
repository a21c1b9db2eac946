"""Measurements for the ganocap benches, run as signoff post scripts."""
