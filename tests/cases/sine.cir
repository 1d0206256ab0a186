sine source read back by the raw file tests
.options num_threads=1
v1 a 0 sin(0.1 0.5 1e6 0 0 30)
r1 a b 1k
r2 b 0 1k
.control
set filetype=@FILETYPE@
tran 1n 3u 0 2n
write @RAWFILE@ v(a) v(b) i(v1)
.endc
.end
