// The ring-supply study of architecture §4.3: at each candidate V_RO, the sensitivities of F
// to dVth_p and dVth_n at the zero point (central differences, +-5 mV), with those of the
// dfrbp_2 master's V_DR, give the Jacobian
//
//   J = [ dV_DR/dp  dV_DR/dn ;  dF/dp  dF/dn ]                                          (S1)
//
// (V_DR in mV, F in MHz, p = dVth_p and n = dVth_n in mV). A sensor resolution
// sigma = diag(sigma_VDR, sigma_F) propagates into the inversion as
//
//   e(V_RO) = || J^-1 sigma ||_2    (mV)                                                (S2)
//
// with sigma_VDR = 0.01 mV (the retention bracket) and sigma_F = 1e-4 F (the ring's
// step-halving agreement). The chosen V_RO minimises e among the supplies whose ring run
// costs at most `max_ring_cpu_s`.
#pragma once
#include <string>
#include <vector>

#include "spice/runner.h"

namespace arcdelay::sense {

struct SupplyRow {
  double vro = 0;
  bool ok = false;
  std::string error;
  double f_mhz = 0;                // F(0, 0)
  double dfdp = 0, dfdn = 0;       // MHz/mV
  double ring_cpu_s = 0;           // one ring run (the zero point's job, per point)
  double error_mv = 0;             // e(V_RO), eq. (S2)
  double cond = 0;                 // condition number of J
};

struct SupplyStudy {
  double dvdp = 0, dvdn = 0;       // dV_DR/dp, dV_DR/dn of the dfrbp_2 master, mV/mV
  double vdr0_mv = 0;
  std::vector<SupplyRow> rows;
  int chosen = -1;                 // index into rows
  double max_ring_cpu_s = 0;
  std::string reason;
};

// e(V_RO) of eq. (S2) for a given Jacobian; also its condition number. A singular J gives
// +infinity.
double propagated_error_mv(double dvdp, double dvdn, double dfdp, double dfdn, double sigma_v_mv,
                           double sigma_f_mhz, double* cond);

// The choice: the lowest e among rows with ring_cpu_s <= max_cpu; -1 if none.
int choose_supply(const std::vector<SupplyRow>& rows, double max_cpu);

SupplyStudy run_supply_study(const std::vector<double>& supplies, double max_ring_cpu_s,
                             const spice::RunOptions& opt);

std::string supply_report(const SupplyStudy& st, const std::string& run_line);

}  // namespace arcdelay::sense
