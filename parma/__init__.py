"""Sizing and proof of the read sense amplifier of a dual-port SRAM on SKY130."""

__version__ = "0.1.0"
