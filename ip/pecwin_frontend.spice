.subckt pecwin_frontend vinp vinn vbp_buf vbp_sec ck_trim0 ck_trim1 sp0 sp1 sp2 sp3 sp4 sp5 sp6 sn0 sn1 sn2 sn3 sn4 sn5 sn6 vdda vssa

* FOLLOWERS
Xbuf vinp vinn vbp_buf fp fn vdda vssa pecwin_buffer

* POSITIVE HALF
Xsp0 fp fn sp0 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=1
Xsp1 fp fn sp1 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=2
Xsp2 fp fn sp2 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=3
Xsp3 fp fn sp3 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=4
Xsp4 fp fn sp4 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=5
Xsp5 fp fn sp5 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=6
Xsp6 fp fn sp6 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=7

* NEGATIVE HALF
Xsn0 fn fp sn0 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=7
Xsn1 fn fp sn1 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=6
Xsn2 fn fp sn2 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=5
Xsn3 fn fp sn3 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=4
Xsn4 fn fp sn4 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=3
Xsn5 fn fp sn5 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=2
Xsn6 fn fp sn6 vbp_sec ck_trim0 ck_trim1 vdda vssa pecwin_section units=1

.ends
