"""Alpmix bench support."""
