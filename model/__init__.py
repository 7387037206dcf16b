"""Sampled z-domain model of the DLL and the period synthesis."""
