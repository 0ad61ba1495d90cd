#include "sta/netlist.h"

#include <sys/wait.h>
#include <fcntl.h>
#include <unistd.h>

#include <cctype>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include <nlohmann/json.hpp>

#include "common/error.h"

namespace fs = std::filesystem;
using nlohmann::json;

namespace arcdelay::sta {

namespace {

// Bits of Yosys's JSON: a net number, or "0", "1", "x", "z".
Connection connection_of(const json& bit, std::map<long, int>* nets, int* count) {
  Connection c;
  if (bit.is_number_integer()) {
    auto [it, fresh] = nets->emplace(bit.get<long>(), *count);
    if (fresh) ++*count;
    c.net = it->second;
  } else if (bit.is_string() && (bit == "0" || bit == "1")) {
    c.tie = bit.get<std::string>()[0];
  }
  return c;
}

std::string source_of(const json& attributes) {
  if (!attributes.contains("src") || !attributes["src"].is_string()) return "";
  const std::string src = attributes["src"];
  const auto dot = src.find('.', src.rfind(':') == std::string::npos ? 0 : src.rfind(':'));
  return dot == std::string::npos ? src : src.substr(0, dot);
}

bool is_blackbox(const json& module) {
  if (!module.contains("attributes")) return false;
  const json& a = module["attributes"];
  return a.contains("blackbox") && a["blackbox"].is_string() &&
         a["blackbox"].get<std::string>().find('1') != std::string::npos;
}

// The whole output of a subprocess, stdout and stderr together.
int run_to_file(const std::vector<std::string>& args, const std::string& out) {
  pid_t pid = fork();
  if (pid < 0) throw Error("fork failed");
  if (pid == 0) {
    int fd = open(out.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
    if (fd < 0) _exit(126);
    dup2(fd, 1);
    dup2(fd, 2);
    close(fd);
    int devnull = open("/dev/null", O_RDONLY);
    if (devnull >= 0) {
      dup2(devnull, 0);
      close(devnull);
    }
    setenv("TMPDIR", "/tmp", 1);
    std::vector<char*> argv;
    for (const auto& a : args) argv.push_back(const_cast<char*>(a.c_str()));
    argv.push_back(nullptr);
    execvp(argv[0], argv.data());
    _exit(127);
  }
  int status = 0;
  if (waitpid(pid, &status, 0) < 0) throw Error("waitpid failed for " + args[0]);
  if (WIFEXITED(status)) return WEXITSTATUS(status);
  return 128 + (WIFSIGNALED(status) ? WTERMSIG(status) : 0);
}

std::string read_all(const std::string& path) {
  std::ifstream in(path, std::ios::binary);
  std::ostringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

// A path that goes into a Yosys script between double quotes.
void check_script_path(const std::string& path, const std::string& what) {
  if (path.find_first_of("\";\n") != std::string::npos)
    throw Error(what + " " + path + ": a path holding '\"', ';' or a newline cannot be passed to Yosys");
}

}  // namespace

Netlist netlist_from_json(const std::string& json_text, const std::string& top, const std::string& verilog) {
  json doc;
  try {
    doc = json::parse(json_text);
  } catch (const json::exception& e) {
    throw Error(verilog + ": Yosys's JSON does not parse: " + e.what());
  }
  if (!doc.contains("modules") || !doc["modules"].contains(top))
    throw Error(verilog + ": Yosys's JSON holds no module " + top);
  const json& modules = doc["modules"];
  const json& module = modules[top];

  Netlist out;
  out.verilog = verilog;
  out.top = top;
  std::map<long, int> nets;
  try {
    for (const auto& [name, port] : module.at("ports").items()) {
      const std::string direction = port.at("direction");
      if (direction != "input" && direction != "output")
        throw Error(verilog + ": port " + name + " is " + direction + "; only input and output ports are timed");
      const json& bits = port.at("bits");
      const int offset = port.value("offset", 0);
      const bool upto = port.value("upto", 0) != 0;
      for (size_t i = 0; i < bits.size(); ++i) {
        Port p;
        const int index = upto ? offset + static_cast<int>(bits.size() - 1 - i) : offset + static_cast<int>(i);
        p.name = bits.size() == 1 && offset == 0 ? name : name + "[" + std::to_string(index) + "]";
        p.input = direction == "input";
        p.connection = connection_of(bits[i], &nets, &out.nets);
        out.ports.push_back(p);
      }
    }
    if (module.contains("cells"))
      for (const auto& [name, cell] : module["cells"].items()) {
        Instance inst;
        inst.name = name;
        inst.cell = cell.at("type");
        inst.source = source_of(cell.value("attributes", json::object()));
        const std::string where = verilog + ": instance " + name + " (" + inst.cell + ")";
        if (!inst.cell.empty() && inst.cell[0] == '$')
          throw Error(where + " is a Yosys primitive; the netlist must instance library cells only");
        if (modules.contains(inst.cell) && !is_blackbox(modules[inst.cell]))
          throw Error(where + " is a module of the design, not a library cell; the calculator times flat netlists");
        for (const auto& [pin, bits] : cell.at("connections").items()) {
          if (bits.size() != 1)
            throw Error(where + ": pin " + pin + " has " + std::to_string(bits.size()) + " bits");
          inst.pins.emplace_back(pin, connection_of(bits[0], &nets, &out.nets));
        }
        out.instances.push_back(std::move(inst));
      }
  } catch (const json::exception& e) {
    throw Error(verilog + ": Yosys's JSON of module " + top + " is not as expected: " + e.what());
  }
  return out;
}

Netlist read_netlist(const std::string& verilog, const std::string& liberty, const std::string& top) {
  if (!fs::is_regular_file(verilog)) throw Error(verilog + ": no such netlist file");
  check_script_path(verilog, "netlist");
  check_script_path(liberty, "library");
  for (char c : top)
    if (!(std::isalnum(static_cast<unsigned char>(c)) || c == '_' || c == '$'))
      throw Error(verilog + ": top module name '" + top + "' is not a plain Verilog identifier");
  if (top.empty()) throw Error(verilog + ": no top module given");

  std::string pattern = (fs::temp_directory_path() / "arcdelay-yosys-XXXXXX").string();
  if (!mkdtemp(pattern.data())) throw Error("cannot make a folder for Yosys in " + fs::temp_directory_path().string());
  const fs::path dir = pattern;
  const std::string json_file = (dir / "netlist.json").string();
  const std::string log = (dir / "yosys.log").string();
  const std::string script = "read_liberty -lib \"" + liberty + "\"; read_verilog \"" + verilog +
                             "\"; hierarchy -check -top " + top + "; write_json \"" + json_file + "\"";
  const int status = run_to_file({"yosys", "-q", "-p", script}, log);
  const std::string output = read_all(log);
  std::string text = status == 0 ? read_all(json_file) : "";
  std::error_code ignored;
  fs::remove_all(dir, ignored);

  if (status == 127) throw Error(verilog + ": yosys could not be run (is it on PATH?)");
  if (status != 0) {
    std::string errors;
    std::istringstream lines(output);
    for (std::string line; std::getline(lines, line);)
      if (line.find("ERROR") != std::string::npos) errors += (errors.empty() ? "" : " ") + line;
    throw Error(verilog + ": Yosys failed (exit " + std::to_string(status) + "): " +
                (errors.empty() ? output : errors));
  }
  return netlist_from_json(text, top, verilog);
}

}  // namespace arcdelay::sta
