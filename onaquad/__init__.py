"""Measurement code of the onaquad downconverter."""
