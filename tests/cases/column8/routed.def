# Test placement for tests/test_column8_counts.py: two buffers, a receiver and the bias cell
VERSION 5.8 ;
DIVIDERCHAR "/" ;
BUSBITCHARS "[]" ;
DESIGN column8 ;
UNITS DISTANCE MICRONS 1000 ;
DIEAREA ( 0 0 ) ( 60000 11340 ) ;
COMPONENTS 5 ;
    - u_bias zarcol_pfbias + PLACED ( 0 0 ) N ;
    - g_pixel\[0\].u_driver zarcol_pfbuf_t3_1 + PLACED ( 0 3780 ) N ;
    - g_pixel\[1\].u_driver zarcol_pfbuf_t3_1 + PLACED ( 4800 3780 ) N ;
    - u_rx zarcol_pfrx_1 + PLACED ( 9600 3780 ) N ;
    - u_kit sg13g2_buf_1 + PLACED ( 0 7560 ) N ;
END COMPONENTS
END DESIGN
