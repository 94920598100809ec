[library]
cells = ["ubx_buf"]
