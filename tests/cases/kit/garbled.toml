# the string on line 4 is never closed
name = "garbled"
pdk = "none"
root = "/nonexistent/kit
spiceinit = "spiceinit"
