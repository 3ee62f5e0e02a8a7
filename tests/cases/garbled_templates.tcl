namespace eval templates {
    dict set table source {
        height 2.72
        site_width 0.46
