VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN long_wire_half ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 310080 10080 ) ;
ROW row_0 SlatSite 0 3360 N DO 646 BY 1 STEP 480 0 ;
COMPONENTS 6 ;
- tap_drv_left slat_tap + PLACED ( 2880 3360 ) N ;
- u_drv slat_inv_x1 + PLACED ( 4320 3360 ) N ;
- tap_drv_right slat_tap + PLACED ( 5760 3360 ) N ;
- tap_far_left slat_tap + PLACED ( 302880 3360 ) N ;
- u_far slat_inv_x1 + PLACED ( 304320 3360 ) N ;
- tap_far_right slat_tap + PLACED ( 305760 3360 ) N ;
END COMPONENTS
NETS 1 ;
- n_long ( u_drv Y ) ( u_far A )
  + ROUTED Metal2 ( 305040 5040 ) Via2_YX
    NEW Metal3 ( 305040 5040 ) ( 156240 * ) Via3_XY
    NEW Metal4 ( 156240 5040 ) ( * 4200 ) Via3_XY
    NEW Metal3 ( 156240 4200 ) ( 4560 * ) Via2_YX ;
END NETS
END DESIGN
