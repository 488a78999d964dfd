"""Sizes and draws the amplifier of a switched-RC delta-sigma modulator on SKY130."""
