"""pharam measurement code and model."""
