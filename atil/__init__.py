"""ATIL limiter and RSSI macro: measurement, trim and bench helpers."""
