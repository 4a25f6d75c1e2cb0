# tisdq measurement and stimulus tools

CXX ?= g++
CXXFLAGS ?= -std=c++17 -O2 -Wall -Wextra -pedantic
BUILD := ../build

LIBRARY_SOURCES := $(wildcard meas/*.cpp)
TOOL_SHARED := tools/options.cpp
TEST_SOURCES := $(wildcard ../tests/meas/*.cpp)

LIBRARY := $(BUILD)/lib/libtisdq-meas.a
TOOLS := $(BUILD)/bin/tisdq-meas $(BUILD)/bin/tisdq-stim $(BUILD)/bin/tisdq-tables $(BUILD)/bin/tisdq-dutyloop
TOOLS += $(BUILD)/bin/tisdq-mismatch $(BUILD)/bin/tisdq-offset
TESTS := $(BUILD)/tests/meas-tests

objects = $(patsubst %.cpp,$(BUILD)/obj/%.o,$(subst ../,,$(1)))

.PHONY: all test clean
all: $(LIBRARY) $(TOOLS)

$(BUILD)/obj/%.o: %.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -MMD -MP -c $< -o $@

$(BUILD)/obj/tests/%.o: ../tests/%.cpp
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) -I. -MMD -MP -c $< -o $@

$(LIBRARY): $(call objects,$(LIBRARY_SOURCES))
	@mkdir -p $(dir $@)
	rm -f $@
	ar rcs $@ $^

$(BUILD)/bin/tisdq-%: $(BUILD)/obj/tools/tisdq_%.o $(call objects,$(TOOL_SHARED)) $(LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

$(TESTS): $(call objects,$(TEST_SOURCES)) $(LIBRARY)
	@mkdir -p $(dir $@)
	$(CXX) $(CXXFLAGS) $^ -o $@

test: $(TOOLS) $(TESTS)
	$(TESTS) $(BUILD)/bin ../tests/cases/meas $(BUILD)/tests/scratch

clean:
	rm -rf $(BUILD)/obj $(BUILD)/lib $(TOOLS) $(BUILD)/tests

-include $(shell find $(BUILD)/obj -name '*.d' 2>/dev/null)
