# Ties and end caps

# Row cells carry no ties, so tap_hv also caps both row ends (NW.c1 and the NWell's tie).
tapcell -distance 15 -tapcell_master tap_hv -endcap_master tap_hv
