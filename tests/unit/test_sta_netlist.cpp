// The calculator's netlist front end (architecture §7.1): Yosys's JSON into ports, instances and
// nets; a Yosys failure carries Yosys's message; an instance the library cannot time is named.
#include <gtest/gtest.h>

#include "common/error.h"
#include "sta/netlist.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::error_of;
using arcdelay::testing::project_file;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

// Yosys's write_json of a module with a 2-bit input bus, a tie-off and one cell.
const char* kJson = R"({
  "modules": {
    "hand_inv": {"attributes": {"blackbox": "00000000000000000000000000000001"},
                 "ports": {"A": {"direction": "input", "bits": [2]}, "Y": {"direction": "output", "bits": [3]}}},
    "top": {
      "ports": {
        "bus": {"direction": "input", "bits": [2, 3], "offset": 4},
        "y": {"direction": "output", "bits": [5]}
      },
      "cells": {
        "u1": {"type": "hand_inv", "attributes": {"src": "top.v:7.3-7.40"},
               "connections": {"A": [3], "Y": [5]}},
        "u2": {"type": "hand_inv", "connections": {"A": ["0"], "Y": [6]}}
      }
    }
  }
})";

std::string with(std::string text, const std::string& from, const std::string& to) {
  text.replace(text.find(from), from.size(), to);
  return text;
}

}  // namespace

TEST(StaNetlist, PortsBusBitsTieOffsAndNets) {
  const Netlist n = netlist_from_json(kJson, "top", "top.v");
  ASSERT_EQ(n.ports.size(), 3u);
  EXPECT_EQ(n.ports[0].name, "bus[4]");
  EXPECT_EQ(n.ports[1].name, "bus[5]");
  EXPECT_EQ(n.ports[2].name, "y");
  EXPECT_FALSE(n.ports[2].input);
  ASSERT_EQ(n.instances.size(), 2u);
  EXPECT_EQ(n.instances[0].source, "top.v:7");
  // bus[5] and u1/A share a net, as do u1/Y and y.
  EXPECT_EQ(n.instances[0].pins[0].second.net, n.ports[1].connection.net);
  EXPECT_EQ(n.instances[0].pins[1].second.net, n.ports[2].connection.net);
  EXPECT_EQ(n.instances[1].pins[0].second.tie, '0');
  EXPECT_EQ(n.instances[1].pins[0].second.net, -1);
}

TEST(StaNetlist, WhatTheCalculatorCannotTimeFailsNamingIt) {
  EXPECT_NE(error_of([] { netlist_from_json(with(kJson, "\"type\": \"hand_inv\", \"connections\"", "\"type\": \"$and\", \"connections\""), "top", "top.v"); })
                .find("top.v: instance u2 ($and) is a Yosys primitive"),
            std::string::npos);
  EXPECT_NE(error_of([] { netlist_from_json(with(kJson, "\"blackbox\": \"00000000000000000000000000000001\"", "\"src\": \"x\""), "top", "top.v"); })
                .find("instance u1 (hand_inv) is a module of the design"),
            std::string::npos);
  EXPECT_NE(error_of([] { netlist_from_json(with(kJson, "\"A\": [\"0\"]", "\"A\": [\"0\", 7]"), "top", "top.v"); })
                .find("u2 (hand_inv): pin A has 2 bits"),
            std::string::npos);
  EXPECT_NE(error_of([] { netlist_from_json(with(kJson, "\"direction\": \"output\", \"bits\": [5]", "\"direction\": \"inout\", \"bits\": [5]"), "top", "top.v"); })
                .find("port y is inout"),
            std::string::npos);
  EXPECT_NE(error_of([] { netlist_from_json(kJson, "other", "top.v"); }).find("top.v: Yosys's JSON holds no module other"),
            std::string::npos);
  EXPECT_NE(error_of([] { netlist_from_json("{\"modules\": ", "top", "top.v"); }).find("top.v: Yosys's JSON does not parse"),
            std::string::npos);
}

TEST(StaNetlist, YosysReadsAStructuralNetlist) {
  const Netlist n = read_netlist(project_file("tests/cases/sta/ff_chain.v"), project_file("liberty/typ/arcdelay_typ.lib"),
                                 "ff_chain");
  EXPECT_EQ(n.instances.size(), 6u);
  EXPECT_EQ(n.ports.size(), 4u);
}

TEST(StaNetlist, MissingOrGarbledNetlistFailsNamingTheFile) {
  const auto dir = scratch_folder("netlist_bad");
  const std::string lib = project_file("tests/cases/sta/hand/hand.lib");
  const std::string missing = (dir / "none.v").string();
  EXPECT_NE(error_of([&] { read_netlist(missing, lib, "top"); }).find(missing), std::string::npos);

  // A missing semicolon: Yosys's own message, with the file named first.
  const std::string garbled =
      write_file(dir, "garbled.v", "module top (a, y);\n  input a; output y;\n  hand_inv u1 (.A(a), .Y(y))\nendmodule\n");
  const std::string message = error_of([&] { read_netlist(garbled, lib, "top"); });
  EXPECT_EQ(message.rfind(garbled + ": Yosys failed", 0), 0u) << message;
  EXPECT_NE(message.find("syntax error"), std::string::npos) << message;

  // A cell the library lacks is refused by Yosys's hierarchy check, naming the instance.
  const std::string unknown =
      write_file(dir, "unknown.v", "module top (a, y);\n  input a; output y;\n  no_such_cell u7 (.A(a), .Y(y));\nendmodule\n");
  EXPECT_NE(error_of([&] { read_netlist(unknown, lib, "top"); }).find("u7"), std::string::npos);
}
