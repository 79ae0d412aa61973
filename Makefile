# Drylight-Doubler
CONFIG := signoff/doubler.toml
CORNER ?= tt

.PHONY: test steady startup sharing signoff lock clean

# Unit tests of the project's own measurements
test:
	python3 -m pytest -q tests

# Main job: regulation and efficiency at 400 uW, 100% light
steady:
	signoff sim $(CONFIG) steady --corner $(CORNER) --at light=1.0 --at load_uw=400

startup:
	signoff sim $(CONFIG) startup --corner $(CORNER) --at light=1.0

sharing:
	signoff sim $(CONFIG) sharing --corner $(CORNER) --at light=1.0

# Whole sign-off, as CI runs it
signoff:
	signoff run $(CONFIG)

# Copy the locked limits after they change upstream
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
