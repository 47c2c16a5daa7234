# draws nothing, so the recorder never learns a width
set width $slice::site_width
