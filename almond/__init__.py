"""Almond analysis code."""
