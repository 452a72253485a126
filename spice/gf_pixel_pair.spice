* gf_pixel_pair: two adjacent pixels, A (this pixel) and its neighbour B, mirrored about their shared edge
.subckt gf_pixel_pair VDD VSS SNA SNB VRST RSTB VBN CLAMP VCM COLA COLB XA XB
xa VDD VSS SNA VRST RSTB COLA VBN XA CLAMP VCM gf_pixel
xb VDD VSS SNB VRST RSTB COLB VBN XB CLAMP VCM gf_pixel
.ends gf_pixel_pair
