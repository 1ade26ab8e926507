# parity3 with a slow Liberty that ends inside its first cell
include block/parity3/config.mk
export SLOW_LIB_FILES = tests/block/truncated.lib
