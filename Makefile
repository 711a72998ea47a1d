# POLSH: cells, views and sign-off for IHP SG13G2

PYTHON312 ?= $(firstword $(wildcard /root/.pyenv/versions/3.12*/bin/python3.12) $(shell command -v python3.12))
UV_VERSION = 0.13.15
IHP_GDSFACTORY_VERSION = 2.0.1
VENV = .venv
PYTHON = $(VENV)/bin/python
UV = build/uv/bin/uv

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2
export FLOW_HOME ?= /opt/orfs/flow

# uv trusts its own certificate bundle unless told to use the system store,
# which is where a site installs its own authority
export UV_SYSTEM_CERTS = 1

.PHONY: all setup cells pin-access extract liberty verilog block signoff test clean

all: signoff

setup: $(VENV)/.done

build/uv/bin/uv:
	test -n "$(PYTHON312)" || { echo "Python 3.12 not found" >&2; exit 1; }
	$(PYTHON312) -m venv build/uv
	build/uv/bin/pip install --quiet uv==$(UV_VERSION)

$(VENV)/.done: requirements.lock pyproject.toml $(UV)
	rm -rf $(VENV)
	$(UV) venv --quiet --python $(PYTHON312) $(VENV)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(UV) pip install --quiet -r requirements.lock
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(UV) pip install --quiet --no-deps ihp-gdsfactory==$(IHP_GDSFACTORY_VERSION)
	VIRTUAL_ENV=$(CURDIR)/$(VENV) $(UV) pip install --quiet --no-deps -e .
	touch $@

cells: setup
	$(PYTHON) -m polsh build

pin-access: setup
	$(PYTHON) -m polsh pin-access

extract: cells
	signoff extract signoff/polsh.toml

# Each step reads what the one before it wrote, and make signoff runs them in order
liberty: setup
	$(PYTHON) -m polsh characterise

verilog: setup
	$(PYTHON) -m polsh verilog

# The routed block, on a copy of the platform that the flow may write beside. The flow is
# given a clean MAKEFLAGS so that none of our variables reach it.
BLOCK = build/block
FLOW_RESULTS = $(BLOCK)/flow/results/ihp-sg13g2/polsh_block/base

block: setup
	$(PYTHON) -m polsh block --output $(BLOCK)/polsh_block.v
	rm -rf $(BLOCK)/platform $(BLOCK)/flow $(BLOCK)/6_final.odb $(BLOCK)/6_final.gds
	cp -r $(FLOW_HOME)/platforms/ihp-sg13g2 $(BLOCK)/platform
	MAKEFLAGS= make --no-print-directory -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk finish \
		> $(BLOCK)/flow.log 2>&1 || { tail -40 $(BLOCK)/flow.log; exit 1; }
	grep -h "Number of violations" $(BLOCK)/flow/logs/ihp-sg13g2/polsh_block/base/5_2_route.log | tail -1
	grep -h "Total wire length =" $(BLOCK)/flow/logs/ihp-sg13g2/polsh_block/base/5_2_route.log | tail -1
	cp $(FLOW_RESULTS)/6_final.odb $(FLOW_RESULTS)/6_final.gds $(BLOCK)/
	$(PYTHON) -m polsh block-report

signoff: cells pin-access extract liberty verilog block
	signoff run signoff/polsh.toml

# The second-way tests simulate the extracted netlists
test: extract
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
