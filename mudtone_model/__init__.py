"""Behavioural model of mudtone: fit, agreement, yield draws and data records."""
