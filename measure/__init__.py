"""Measurements of the alarmsense benches, read from the decks' wrdata output."""
