// The calculator's SDC front end (architecture §7.1; design review O5): ordinary SDC as OpenSTA
// takes it, and every command, option or object outside the defined set failing at its line.
#include <gtest/gtest.h>

#include "common/error.h"
#include "sta/sdc.h"
#include "sta/types.h"
#include "sta_support.h"
#include "test_support.h"

using namespace arcdelay;
using namespace arcdelay::sta;
using arcdelay::testing::error_of;
using arcdelay::testing::scratch_folder;
using arcdelay::testing::write_file;

namespace {

DesignObjects design() {
  DesignObjects d;
  d.inputs = {"clk", "din", "scan_in", "bus[0]", "bus[1]"};
  d.outputs = {"dout", "tap"};
  d.pins = {"f1/CLK", "f1/D", "f1/Q", "u1/A", "u1/Y"};
  return d;
}

Sdc read(const std::string& tag, const std::string& text) {
  return read_sdc(write_file(scratch_folder(tag), "t.sdc", text), design());
}

// The error of an SDC, and the FILE:LINE it must start with.
std::pair<std::string, std::string> failure(const std::string& tag, const std::string& text, int line) {
  const std::string path = write_file(scratch_folder(tag), "t.sdc", text);
  return {error_of([&] { read_sdc(path, design()); }), path + ":" + std::to_string(line) + ": "};
}

}  // namespace

TEST(StaSdc, OrdinarySdcAsOpenStaTakesIt) {
  const Sdc sdc = read("ordinary", R"(# comments, variables, lists and braces
set period 2
set data_ports [list din scan_in]
create_clock -name clk -period $period [get_ports clk]
create_clock -name vclk -period [expr {2 * $period}] -waveform {0.5 3}
set_input_delay 0.3 -clock clk [all_inputs]
set_input_delay -max 0.45 -clock vclk -clock_fall [get_ports $data_ports]
set_input_delay -min 0.05 -clock [get_clocks vclk] {din}
foreach port [all_outputs] {
  set_output_delay 0.2 -clock clk $port
}
set_input_transition 0.05 [get_ports {din bus[0]}]
set_input_transition -rise -max 0.08 [get_ports din]
set_load 0.01 [get_ports dout]
set_load -min 0.002 [get_ports t*]
set_propagated_clock [all_clocks]
)");
  ASSERT_EQ(sdc.clocks.size(), 2u);
  EXPECT_EQ(sdc.clocks[0].name, "clk");
  EXPECT_EQ(sdc.clocks[0].sources, std::vector<std::string>{"clk"});
  EXPECT_DOUBLE_EQ(sdc.clocks[0].fall, 1.0);
  EXPECT_TRUE(sdc.clocks[0].propagated);
  EXPECT_TRUE(sdc.clocks[1].sources.empty());
  EXPECT_DOUBLE_EQ(sdc.clocks[1].period, 4.0);
  EXPECT_DOUBLE_EQ(sdc.clocks[1].rise, 0.5);
  EXPECT_DOUBLE_EQ(sdc.clocks[1].fall, 3.0);

  // [all_inputs] held clk, the clock's own source: left out with a warning, as OpenSTA does.
  EXPECT_FALSE(sdc.input_delays.count("clk"));
  ASSERT_EQ(sdc.warnings.size(), 1u);
  EXPECT_NE(sdc.warnings[0].find("t.sdc:6: the input delay of clk"), std::string::npos);

  const auto& din = sdc.input_delays.at("din");
  EXPECT_EQ(din[kLate]->clock, 1);
  EXPECT_TRUE(din[kLate]->clock_fall);
  EXPECT_DOUBLE_EQ(din[kLate]->value, 0.45);
  EXPECT_FALSE(din[kEarly]->clock_fall);
  EXPECT_DOUBLE_EQ(din[kEarly]->value, 0.05);
  EXPECT_DOUBLE_EQ(sdc.input_delays.at("scan_in")[kEarly]->value, 0.3);
  EXPECT_DOUBLE_EQ(sdc.input_delays.at("bus[1]")[kLate]->value, 0.3);
  EXPECT_DOUBLE_EQ(sdc.output_delays.at("tap")[kEarly]->value, 0.2);

  EXPECT_DOUBLE_EQ(*sdc.input_transitions.at("din")[kRise][kLate], 0.08);
  EXPECT_DOUBLE_EQ(*sdc.input_transitions.at("din")[kRise][kEarly], 0.05);
  EXPECT_DOUBLE_EQ(*sdc.input_transitions.at("din")[kFall][kLate], 0.05);
  EXPECT_DOUBLE_EQ(*sdc.input_transitions.at("bus[0]")[kFall][kEarly], 0.05);
  EXPECT_DOUBLE_EQ(*sdc.loads.at("dout")[kLate], 0.01);
  EXPECT_DOUBLE_EQ(*sdc.loads.at("tap")[kEarly], 0.002);
  EXPECT_FALSE(sdc.loads.at("tap")[kLate]);
}

TEST(StaSdc, PinsAndBareNames) {
  const Sdc sdc = read("pins", R"(create_clock -period 1 [get_pins f1/CLK]
set_propagated_clock f1/CLK
set_output_delay 0.1 -clock f1/CLK dout
)");
  EXPECT_EQ(sdc.clocks[0].name, "f1/CLK");
  EXPECT_TRUE(sdc.clocks[0].propagated);
  EXPECT_EQ(sdc.output_delays.at("dout")[kLate]->clock, 0);
}

TEST(StaSdc, AnyOtherCommandFailsAtItsLine) {
  const auto [message, at] = failure("command", "create_clock -name clk -period 2 [get_ports clk]\n\nset_false_path -from din\n", 3);
  EXPECT_EQ(message.rfind(at + "invalid command name \"set_false_path\"", 0), 0u) << message;
  EXPECT_NE(message.find("defines create_clock"), std::string::npos);
  // The interpreter is a safe one: no files, no processes.
  const auto [exec, exec_at] = failure("exec", "exec ls\n", 1);
  EXPECT_EQ(exec.rfind(exec_at + "invalid command name \"exec\"", 0), 0u) << exec;
}

TEST(StaSdc, AnUnknownObjectFailsAtItsLineInsideABody) {
  const auto [message, at] = failure("object", R"(create_clock -name clk -period 2 [get_ports clk]
foreach port {din nodin} {
  set_input_delay 0.3 -clock clk [get_ports $port]
}
)", 3);
  EXPECT_EQ(message.rfind(at + "get_ports: no port matches 'nodin'", 0), 0u) << message;
  const auto [clock, clock_at] = failure("clock", "set_input_delay 0.3 -clock clk din\n", 1);
  EXPECT_EQ(clock.rfind(clock_at + "set_input_delay: no clock named 'clk'", 0), 0u) << clock;
  const auto [pin, pin_at] = failure("pin", "create_clock -period 1 [get_pins f1/CK]\n", 1);
  EXPECT_EQ(pin.rfind(pin_at + "get_pins: no pin matches 'f1/CK'", 0), 0u) << pin;
  const auto [direction, direction_at] =
      failure("direction", "create_clock -period 1 clk\nset_input_delay 0.1 -clock clk dout\n", 2);
  EXPECT_EQ(direction.rfind(direction_at + "set_input_delay: dout is not an input port", 0), 0u) << direction;
}

TEST(StaSdc, AnOptionOutsideTheSetFails) {
  const auto [message, at] = failure("option", "create_clock -period 2 clk\nset_input_delay 0.3 -clock clk -add_delay din\n", 2);
  EXPECT_EQ(message.rfind(at + "set_input_delay: option -add_delay is not supported", 0), 0u) << message;
  const auto [period, period_at] = failure("period", "create_clock -name c -period -1\n", 1);
  EXPECT_EQ(period.rfind(period_at + "create_clock: -period must be above zero", 0), 0u) << period;
  const auto [waveform, waveform_at] = failure("waveform", "create_clock -name c -period 1 -waveform {0 0.5 0.7 0.9}\n", 1);
  EXPECT_EQ(waveform.rfind(waveform_at + "create_clock: -waveform must hold two edges", 0), 0u) << waveform;
  const auto [twice, twice_at] = failure("twice", "create_clock -period 1 clk\ncreate_clock -name clk -period 2\n", 2);
  EXPECT_EQ(twice.rfind(twice_at + "create_clock: clock clk is defined twice", 0), 0u) << twice;
}

TEST(StaSdc, ATclErrorFailsAtItsLine) {
  const auto [message, at] = failure("tcl", "set a 1\nset b [expr {$a / 0}]\n", 2);
  EXPECT_EQ(message.rfind(at + "divide by zero", 0), 0u) << message;
  const auto [open, open_at] = failure("brace", "set a 1\ncreate_clock -period 2 {clk\n", 2);
  EXPECT_EQ(open.rfind(open_at, 0), 0u) << open;
}

TEST(StaSdc, MissingSdcFailsNamingTheFile) {
  const std::string missing = (scratch_folder("sdc_missing") / "none.sdc").string();
  EXPECT_EQ(error_of([&] { read_sdc(missing, design()); }), missing + ": no such SDC file");
}

TEST(StaSdc, ErrorInfoLineAddsTheBodiesNestedInTheFile) {
  // A command on line 3 of a foreach body that starts on line 5 of the file is on line 7.
  EXPECT_EQ(error_info_line("boom\n    while executing\n\"x\"\n    (\"foreach\" body line 3)\n    invoked from within\n"
                            "\"foreach p {a} {...}\"\n    (file \"t.sdc\" line 5)"),
            7);
  // Inside a procedure only the call's own line counts.
  EXPECT_EQ(error_info_line("boom\n    (procedure \"p\" line 2)\n    invoked from within\n\"p\"\n    (\"if\" then script line 2)\n"
                            "    invoked from within\n\"if 1 {...}\"\n    (file \"t.sdc\" line 4)"),
            5);
  EXPECT_EQ(error_info_line("boom\n    while executing\n\"x\""), 0);
}
