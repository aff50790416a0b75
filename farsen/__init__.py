"""Farsen, an SRAM sense-amplifier kit for SKY130 and SG13G2."""
