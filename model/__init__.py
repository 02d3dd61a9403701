"""saddle-trit behavioural model."""
