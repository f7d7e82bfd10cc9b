"""CITRAL lane model."""
