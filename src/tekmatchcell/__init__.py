"""tekmatchcell: matched layout primitives for the SKY130 1.8 V devices."""
