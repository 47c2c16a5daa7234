draw::begin foxtdc__broken $slice::site_width {}
draw::template
draw::rect met7 0.2 1.0 0.6 1.4
draw::end
