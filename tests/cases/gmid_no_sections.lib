* Corner library without the MOS sections, for the failed-run check
.LIB mos_none
.ENDL mos_none
