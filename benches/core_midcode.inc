* oroagc_core with both words at mid code and STROBE idle; the deck sets CAL
vstrobe strobe 0 0
vg4 gtrim4 0 {dvdd}
vg3 gtrim3 0 0
vg2 gtrim2 0 0
vg1 gtrim1 0 0
vg0 gtrim0 0 0
vo4 otrim4 0 {dvdd}
vo3 otrim3 0 0
vo2 otrim2 0 0
vo1 otrim1 0 0
vo0 otrim0 0 0

xdut avdd 0 ibias vinp vinn voutp voutn vctl vcref cal gtrim4 gtrim3 gtrim2 gtrim1 gtrim0
+ otrim4 otrim3 otrim2 otrim1 otrim0 strobe gcmp ocmp oroagc_core
