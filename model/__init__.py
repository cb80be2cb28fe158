"""Error and noise model of the arnica-sense read path."""
