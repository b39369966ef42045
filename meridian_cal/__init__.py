"""meridian-cal benches, measurements and model."""
