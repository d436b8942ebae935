"""EGGTAP bench and model support."""
