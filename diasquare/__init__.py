"""Product code of the diasquare multiplier macro."""
