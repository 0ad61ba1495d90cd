#include "liberty/model.h"

#include <cstdlib>
#include <tuple>

#include "common/error.h"

namespace arcdelay::liberty {

namespace {

// "1ns" -> 1e-9 with the unit table given; fails naming the attribute.
double scale_of(const std::string& text, const std::map<std::string, double>& units,
                const std::string& source, const std::string& what) {
  char* end = nullptr;
  double n = std::strtod(text.c_str(), &end);
  auto it = units.find(end ? std::string(end) : "");
  if (end == text.c_str() || it == units.end() || n <= 0)
    fail_at(source, 0, what + " \"" + text + "\" is not a known unit");
  return n * it->second;
}

}  // namespace

double Header::time_scale() const {
  static const std::map<std::string, double> u = {
      {"s", 1.0}, {"ms", 1e-3}, {"us", 1e-6}, {"ns", 1e-9}, {"ps", 1e-12}, {"fs", 1e-15}};
  return scale_of(time_unit, u, source, "time_unit");
}

double Header::cap_scale() const {
  static const std::map<std::string, double> u = {{"f", 1.0}, {"mf", 1e-3}, {"uf", 1e-6},
                                                  {"nf", 1e-9}, {"pf", 1e-12}, {"ff", 1e-15}};
  auto it = u.find(capacitive_load_unit_name);
  if (it == u.end() || capacitive_load_unit_value <= 0)
    fail_at(source, 0, "capacitive_load_unit (" + std::to_string(capacitive_load_unit_value) +
                           "," + capacitive_load_unit_name + ") is not a known unit");
  return capacitive_load_unit_value * it->second;
}

std::string ArcKey::str() const {
  std::string s = cell + "/" + pin + "/" + related_pin + "/" + timing_type;
  if (!when.empty()) s += "/" + when;
  return s;
}

bool ArcKey::operator<(const ArcKey& o) const {
  return std::tie(cell, pin, related_pin, timing_type, when) <
         std::tie(o.cell, o.pin, o.related_pin, o.timing_type, o.when);
}

bool ArcKey::operator==(const ArcKey& o) const {
  return std::tie(cell, pin, related_pin, timing_type, when) ==
         std::tie(o.cell, o.pin, o.related_pin, o.timing_type, o.when);
}

const SkeletonPin* Skeleton::pin(const std::string& name) const {
  for (const SkeletonPin& p : pins)
    if (p.name == name) return &p;
  return nullptr;
}

}  // namespace arcdelay::liberty
