# leanpad-lna measurements
