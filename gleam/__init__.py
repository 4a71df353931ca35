"""gleam-link measurement code and model."""
