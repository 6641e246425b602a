"""veecal measurement, search and bench code."""
