"""meissa: design scripts, trim procedure and measurements for the meissa modulator."""
