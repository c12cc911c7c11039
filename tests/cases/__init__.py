"""Generators of the small layouts and inputs that the tests run on."""
