"""figslope measurement and model code."""
