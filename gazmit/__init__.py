"""Gazmit transmitter: reference sequence, measurements and spectrum model."""
