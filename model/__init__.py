"""Statistical model of the lane."""
