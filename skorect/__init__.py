"""Skorect measurement and model code."""
