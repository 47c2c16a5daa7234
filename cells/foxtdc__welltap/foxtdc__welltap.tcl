draw::begin foxtdc__welltap $slice::site_width {}
draw::template
draw::end
