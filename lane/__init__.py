"""Lane measurement code."""
