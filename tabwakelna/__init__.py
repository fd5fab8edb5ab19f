"""Measurement extractors of tabwakelna."""
