* DC conversion circuit around strix_top
.include benches/lib/drive.sp

* DC input
i_p 0 iin_p {icm + idc_ua*0.5u}
i_n 0 iin_n {icm - idc_ua*0.5u}
