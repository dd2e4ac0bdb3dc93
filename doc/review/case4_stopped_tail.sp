* case4 en held high 10 us at ff 125 c: decision held by the latch
* 2 ps steps through the decision, tmax 1 ns after
* outputs, latch nodes and hold nodes at 3 ns and at 10 us, both polarities
* make review DECK=case4_stopped_tail
.include ../../build/review/kit_ff.inc
.include ../../cells/sa_cache_bank.spice
.param vdd=1.2 vid=0.05 cbl=64f cload=10f
.temp 125
vdd vdd 0 {vdd}
vdrv vdrv 0 {vdd}
* en high from 1 ns to 10.001 us
vin enb0 0 pwl 0 {vdd} 1n {vdd} 1.03n 0 10.001u 0 10.00103u {vdd}
xdn en enb0 0 0 sg13_lv_nmos w=2u l=0.13u
xdp en enb0 vdrv vdrv sg13_lv_pmos w=4u l=0.13u
vbl bl 0 {vdd-max(-vid,0)}
vblb blb 0 {vdd-max(vid,0)}
cbl bl 0 {cbl}
cblb blb 0 {cbl}
* step limit 2 ps from 0.9 to 3 ns (pwl breakpoints)
vbrk brk 0 pwl 0 0
+ 0.900n 0m 0.902n 1m 0.904n 0m 0.906n 1m 0.908n 0m 0.910n 1m 0.912n 0m 0.914n 1m
+ 0.916n 0m 0.918n 1m 0.920n 0m 0.922n 1m 0.924n 0m 0.926n 1m 0.928n 0m 0.930n 1m
+ 0.932n 0m 0.934n 1m 0.936n 0m 0.938n 1m 0.940n 0m 0.942n 1m 0.944n 0m 0.946n 1m
+ 0.948n 0m 0.950n 1m 0.952n 0m 0.954n 1m 0.956n 0m 0.958n 1m 0.960n 0m 0.962n 1m
+ 0.964n 0m 0.966n 1m 0.968n 0m 0.970n 1m 0.972n 0m 0.974n 1m 0.976n 0m 0.978n 1m
+ 0.980n 0m 0.982n 1m 0.984n 0m 0.986n 1m 0.988n 0m 0.990n 1m 0.992n 0m 0.994n 1m
+ 0.996n 0m 0.998n 1m 1.000n 0m 1.002n 1m 1.004n 0m 1.006n 1m 1.008n 0m 1.010n 1m
+ 1.012n 0m 1.014n 1m 1.016n 0m 1.018n 1m 1.020n 0m 1.022n 1m 1.024n 0m 1.026n 1m
+ 1.028n 0m 1.030n 1m 1.032n 0m 1.034n 1m 1.036n 0m 1.038n 1m 1.040n 0m 1.042n 1m
+ 1.044n 0m 1.046n 1m 1.048n 0m 1.050n 1m 1.052n 0m 1.054n 1m 1.056n 0m 1.058n 1m
+ 1.060n 0m 1.062n 1m 1.064n 0m 1.066n 1m 1.068n 0m 1.070n 1m 1.072n 0m 1.074n 1m
+ 1.076n 0m 1.078n 1m 1.080n 0m 1.082n 1m 1.084n 0m 1.086n 1m 1.088n 0m 1.090n 1m
+ 1.092n 0m 1.094n 1m 1.096n 0m 1.098n 1m 1.100n 0m 1.102n 1m 1.104n 0m 1.106n 1m
+ 1.108n 0m 1.110n 1m 1.112n 0m 1.114n 1m 1.116n 0m 1.118n 1m 1.120n 0m 1.122n 1m
+ 1.124n 0m 1.126n 1m 1.128n 0m 1.130n 1m 1.132n 0m 1.134n 1m 1.136n 0m 1.138n 1m
+ 1.140n 0m 1.142n 1m 1.144n 0m 1.146n 1m 1.148n 0m 1.150n 1m 1.152n 0m 1.154n 1m
+ 1.156n 0m 1.158n 1m 1.160n 0m 1.162n 1m 1.164n 0m 1.166n 1m 1.168n 0m 1.170n 1m
+ 1.172n 0m 1.174n 1m 1.176n 0m 1.178n 1m 1.180n 0m 1.182n 1m 1.184n 0m 1.186n 1m
+ 1.188n 0m 1.190n 1m 1.192n 0m 1.194n 1m 1.196n 0m 1.198n 1m 1.200n 0m 1.202n 1m
+ 1.204n 0m 1.206n 1m 1.208n 0m 1.210n 1m 1.212n 0m 1.214n 1m 1.216n 0m 1.218n 1m
+ 1.220n 0m 1.222n 1m 1.224n 0m 1.226n 1m 1.228n 0m 1.230n 1m 1.232n 0m 1.234n 1m
+ 1.236n 0m 1.238n 1m 1.240n 0m 1.242n 1m 1.244n 0m 1.246n 1m 1.248n 0m 1.250n 1m
+ 1.252n 0m 1.254n 1m 1.256n 0m 1.258n 1m 1.260n 0m 1.262n 1m 1.264n 0m 1.266n 1m
+ 1.268n 0m 1.270n 1m 1.272n 0m 1.274n 1m 1.276n 0m 1.278n 1m 1.280n 0m 1.282n 1m
+ 1.284n 0m 1.286n 1m 1.288n 0m 1.290n 1m 1.292n 0m 1.294n 1m 1.296n 0m 1.298n 1m
+ 1.300n 0m 1.302n 1m 1.304n 0m 1.306n 1m 1.308n 0m 1.310n 1m 1.312n 0m 1.314n 1m
+ 1.316n 0m 1.318n 1m 1.320n 0m 1.322n 1m 1.324n 0m 1.326n 1m 1.328n 0m 1.330n 1m
+ 1.332n 0m 1.334n 1m 1.336n 0m 1.338n 1m 1.340n 0m 1.342n 1m 1.344n 0m 1.346n 1m
+ 1.348n 0m 1.350n 1m 1.352n 0m 1.354n 1m 1.356n 0m 1.358n 1m 1.360n 0m 1.362n 1m
+ 1.364n 0m 1.366n 1m 1.368n 0m 1.370n 1m 1.372n 0m 1.374n 1m 1.376n 0m 1.378n 1m
+ 1.380n 0m 1.382n 1m 1.384n 0m 1.386n 1m 1.388n 0m 1.390n 1m 1.392n 0m 1.394n 1m
+ 1.396n 0m 1.398n 1m 1.400n 0m 1.402n 1m 1.404n 0m 1.406n 1m 1.408n 0m 1.410n 1m
+ 1.412n 0m 1.414n 1m 1.416n 0m 1.418n 1m 1.420n 0m 1.422n 1m 1.424n 0m 1.426n 1m
+ 1.428n 0m 1.430n 1m 1.432n 0m 1.434n 1m 1.436n 0m 1.438n 1m 1.440n 0m 1.442n 1m
+ 1.444n 0m 1.446n 1m 1.448n 0m 1.450n 1m 1.452n 0m 1.454n 1m 1.456n 0m 1.458n 1m
+ 1.460n 0m 1.462n 1m 1.464n 0m 1.466n 1m 1.468n 0m 1.470n 1m 1.472n 0m 1.474n 1m
+ 1.476n 0m 1.478n 1m 1.480n 0m 1.482n 1m 1.484n 0m 1.486n 1m 1.488n 0m 1.490n 1m
+ 1.492n 0m 1.494n 1m 1.496n 0m 1.498n 1m 1.500n 0m 1.502n 1m 1.504n 0m 1.506n 1m
+ 1.508n 0m 1.510n 1m 1.512n 0m 1.514n 1m 1.516n 0m 1.518n 1m 1.520n 0m 1.522n 1m
+ 1.524n 0m 1.526n 1m 1.528n 0m 1.530n 1m 1.532n 0m 1.534n 1m 1.536n 0m 1.538n 1m
+ 1.540n 0m 1.542n 1m 1.544n 0m 1.546n 1m 1.548n 0m 1.550n 1m 1.552n 0m 1.554n 1m
+ 1.556n 0m 1.558n 1m 1.560n 0m 1.562n 1m 1.564n 0m 1.566n 1m 1.568n 0m 1.570n 1m
+ 1.572n 0m 1.574n 1m 1.576n 0m 1.578n 1m 1.580n 0m 1.582n 1m 1.584n 0m 1.586n 1m
+ 1.588n 0m 1.590n 1m 1.592n 0m 1.594n 1m 1.596n 0m 1.598n 1m 1.600n 0m 1.602n 1m
+ 1.604n 0m 1.606n 1m 1.608n 0m 1.610n 1m 1.612n 0m 1.614n 1m 1.616n 0m 1.618n 1m
+ 1.620n 0m 1.622n 1m 1.624n 0m 1.626n 1m 1.628n 0m 1.630n 1m 1.632n 0m 1.634n 1m
+ 1.636n 0m 1.638n 1m 1.640n 0m 1.642n 1m 1.644n 0m 1.646n 1m 1.648n 0m 1.650n 1m
+ 1.652n 0m 1.654n 1m 1.656n 0m 1.658n 1m 1.660n 0m 1.662n 1m 1.664n 0m 1.666n 1m
+ 1.668n 0m 1.670n 1m 1.672n 0m 1.674n 1m 1.676n 0m 1.678n 1m 1.680n 0m 1.682n 1m
+ 1.684n 0m 1.686n 1m 1.688n 0m 1.690n 1m 1.692n 0m 1.694n 1m 1.696n 0m 1.698n 1m
+ 1.700n 0m 1.702n 1m 1.704n 0m 1.706n 1m 1.708n 0m 1.710n 1m 1.712n 0m 1.714n 1m
+ 1.716n 0m 1.718n 1m 1.720n 0m 1.722n 1m 1.724n 0m 1.726n 1m 1.728n 0m 1.730n 1m
+ 1.732n 0m 1.734n 1m 1.736n 0m 1.738n 1m 1.740n 0m 1.742n 1m 1.744n 0m 1.746n 1m
+ 1.748n 0m 1.750n 1m 1.752n 0m 1.754n 1m 1.756n 0m 1.758n 1m 1.760n 0m 1.762n 1m
+ 1.764n 0m 1.766n 1m 1.768n 0m 1.770n 1m 1.772n 0m 1.774n 1m 1.776n 0m 1.778n 1m
+ 1.780n 0m 1.782n 1m 1.784n 0m 1.786n 1m 1.788n 0m 1.790n 1m 1.792n 0m 1.794n 1m
+ 1.796n 0m 1.798n 1m 1.800n 0m 1.802n 1m 1.804n 0m 1.806n 1m 1.808n 0m 1.810n 1m
+ 1.812n 0m 1.814n 1m 1.816n 0m 1.818n 1m 1.820n 0m 1.822n 1m 1.824n 0m 1.826n 1m
+ 1.828n 0m 1.830n 1m 1.832n 0m 1.834n 1m 1.836n 0m 1.838n 1m 1.840n 0m 1.842n 1m
+ 1.844n 0m 1.846n 1m 1.848n 0m 1.850n 1m 1.852n 0m 1.854n 1m 1.856n 0m 1.858n 1m
+ 1.860n 0m 1.862n 1m 1.864n 0m 1.866n 1m 1.868n 0m 1.870n 1m 1.872n 0m 1.874n 1m
+ 1.876n 0m 1.878n 1m 1.880n 0m 1.882n 1m 1.884n 0m 1.886n 1m 1.888n 0m 1.890n 1m
+ 1.892n 0m 1.894n 1m 1.896n 0m 1.898n 1m 1.900n 0m 1.902n 1m 1.904n 0m 1.906n 1m
+ 1.908n 0m 1.910n 1m 1.912n 0m 1.914n 1m 1.916n 0m 1.918n 1m 1.920n 0m 1.922n 1m
+ 1.924n 0m 1.926n 1m 1.928n 0m 1.930n 1m 1.932n 0m 1.934n 1m 1.936n 0m 1.938n 1m
+ 1.940n 0m 1.942n 1m 1.944n 0m 1.946n 1m 1.948n 0m 1.950n 1m 1.952n 0m 1.954n 1m
+ 1.956n 0m 1.958n 1m 1.960n 0m 1.962n 1m 1.964n 0m 1.966n 1m 1.968n 0m 1.970n 1m
+ 1.972n 0m 1.974n 1m 1.976n 0m 1.978n 1m 1.980n 0m 1.982n 1m 1.984n 0m 1.986n 1m
+ 1.988n 0m 1.990n 1m 1.992n 0m 1.994n 1m 1.996n 0m 1.998n 1m 2.000n 0m 2.002n 1m
+ 2.004n 0m 2.006n 1m 2.008n 0m 2.010n 1m 2.012n 0m 2.014n 1m 2.016n 0m 2.018n 1m
+ 2.020n 0m 2.022n 1m 2.024n 0m 2.026n 1m 2.028n 0m 2.030n 1m 2.032n 0m 2.034n 1m
+ 2.036n 0m 2.038n 1m 2.040n 0m 2.042n 1m 2.044n 0m 2.046n 1m 2.048n 0m 2.050n 1m
+ 2.052n 0m 2.054n 1m 2.056n 0m 2.058n 1m 2.060n 0m 2.062n 1m 2.064n 0m 2.066n 1m
+ 2.068n 0m 2.070n 1m 2.072n 0m 2.074n 1m 2.076n 0m 2.078n 1m 2.080n 0m 2.082n 1m
+ 2.084n 0m 2.086n 1m 2.088n 0m 2.090n 1m 2.092n 0m 2.094n 1m 2.096n 0m 2.098n 1m
+ 2.100n 0m 2.102n 1m 2.104n 0m 2.106n 1m 2.108n 0m 2.110n 1m 2.112n 0m 2.114n 1m
+ 2.116n 0m 2.118n 1m 2.120n 0m 2.122n 1m 2.124n 0m 2.126n 1m 2.128n 0m 2.130n 1m
+ 2.132n 0m 2.134n 1m 2.136n 0m 2.138n 1m 2.140n 0m 2.142n 1m 2.144n 0m 2.146n 1m
+ 2.148n 0m 2.150n 1m 2.152n 0m 2.154n 1m 2.156n 0m 2.158n 1m 2.160n 0m 2.162n 1m
+ 2.164n 0m 2.166n 1m 2.168n 0m 2.170n 1m 2.172n 0m 2.174n 1m 2.176n 0m 2.178n 1m
+ 2.180n 0m 2.182n 1m 2.184n 0m 2.186n 1m 2.188n 0m 2.190n 1m 2.192n 0m 2.194n 1m
+ 2.196n 0m 2.198n 1m 2.200n 0m 2.202n 1m 2.204n 0m 2.206n 1m 2.208n 0m 2.210n 1m
+ 2.212n 0m 2.214n 1m 2.216n 0m 2.218n 1m 2.220n 0m 2.222n 1m 2.224n 0m 2.226n 1m
+ 2.228n 0m 2.230n 1m 2.232n 0m 2.234n 1m 2.236n 0m 2.238n 1m 2.240n 0m 2.242n 1m
+ 2.244n 0m 2.246n 1m 2.248n 0m 2.250n 1m 2.252n 0m 2.254n 1m 2.256n 0m 2.258n 1m
+ 2.260n 0m 2.262n 1m 2.264n 0m 2.266n 1m 2.268n 0m 2.270n 1m 2.272n 0m 2.274n 1m
+ 2.276n 0m 2.278n 1m 2.280n 0m 2.282n 1m 2.284n 0m 2.286n 1m 2.288n 0m 2.290n 1m
+ 2.292n 0m 2.294n 1m 2.296n 0m 2.298n 1m 2.300n 0m 2.302n 1m 2.304n 0m 2.306n 1m
+ 2.308n 0m 2.310n 1m 2.312n 0m 2.314n 1m 2.316n 0m 2.318n 1m 2.320n 0m 2.322n 1m
+ 2.324n 0m 2.326n 1m 2.328n 0m 2.330n 1m 2.332n 0m 2.334n 1m 2.336n 0m 2.338n 1m
+ 2.340n 0m 2.342n 1m 2.344n 0m 2.346n 1m 2.348n 0m 2.350n 1m 2.352n 0m 2.354n 1m
+ 2.356n 0m 2.358n 1m 2.360n 0m 2.362n 1m 2.364n 0m 2.366n 1m 2.368n 0m 2.370n 1m
+ 2.372n 0m 2.374n 1m 2.376n 0m 2.378n 1m 2.380n 0m 2.382n 1m 2.384n 0m 2.386n 1m
+ 2.388n 0m 2.390n 1m 2.392n 0m 2.394n 1m 2.396n 0m 2.398n 1m 2.400n 0m 2.402n 1m
+ 2.404n 0m 2.406n 1m 2.408n 0m 2.410n 1m 2.412n 0m 2.414n 1m 2.416n 0m 2.418n 1m
+ 2.420n 0m 2.422n 1m 2.424n 0m 2.426n 1m 2.428n 0m 2.430n 1m 2.432n 0m 2.434n 1m
+ 2.436n 0m 2.438n 1m 2.440n 0m 2.442n 1m 2.444n 0m 2.446n 1m 2.448n 0m 2.450n 1m
+ 2.452n 0m 2.454n 1m 2.456n 0m 2.458n 1m 2.460n 0m 2.462n 1m 2.464n 0m 2.466n 1m
+ 2.468n 0m 2.470n 1m 2.472n 0m 2.474n 1m 2.476n 0m 2.478n 1m 2.480n 0m 2.482n 1m
+ 2.484n 0m 2.486n 1m 2.488n 0m 2.490n 1m 2.492n 0m 2.494n 1m 2.496n 0m 2.498n 1m
+ 2.500n 0m 2.502n 1m 2.504n 0m 2.506n 1m 2.508n 0m 2.510n 1m 2.512n 0m 2.514n 1m
+ 2.516n 0m 2.518n 1m 2.520n 0m 2.522n 1m 2.524n 0m 2.526n 1m 2.528n 0m 2.530n 1m
+ 2.532n 0m 2.534n 1m 2.536n 0m 2.538n 1m 2.540n 0m 2.542n 1m 2.544n 0m 2.546n 1m
+ 2.548n 0m 2.550n 1m 2.552n 0m 2.554n 1m 2.556n 0m 2.558n 1m 2.560n 0m 2.562n 1m
+ 2.564n 0m 2.566n 1m 2.568n 0m 2.570n 1m 2.572n 0m 2.574n 1m 2.576n 0m 2.578n 1m
+ 2.580n 0m 2.582n 1m 2.584n 0m 2.586n 1m 2.588n 0m 2.590n 1m 2.592n 0m 2.594n 1m
+ 2.596n 0m 2.598n 1m 2.600n 0m 2.602n 1m 2.604n 0m 2.606n 1m 2.608n 0m 2.610n 1m
+ 2.612n 0m 2.614n 1m 2.616n 0m 2.618n 1m 2.620n 0m 2.622n 1m 2.624n 0m 2.626n 1m
+ 2.628n 0m 2.630n 1m 2.632n 0m 2.634n 1m 2.636n 0m 2.638n 1m 2.640n 0m 2.642n 1m
+ 2.644n 0m 2.646n 1m 2.648n 0m 2.650n 1m 2.652n 0m 2.654n 1m 2.656n 0m 2.658n 1m
+ 2.660n 0m 2.662n 1m 2.664n 0m 2.666n 1m 2.668n 0m 2.670n 1m 2.672n 0m 2.674n 1m
+ 2.676n 0m 2.678n 1m 2.680n 0m 2.682n 1m 2.684n 0m 2.686n 1m 2.688n 0m 2.690n 1m
+ 2.692n 0m 2.694n 1m 2.696n 0m 2.698n 1m 2.700n 0m 2.702n 1m 2.704n 0m 2.706n 1m
+ 2.708n 0m 2.710n 1m 2.712n 0m 2.714n 1m 2.716n 0m 2.718n 1m 2.720n 0m 2.722n 1m
+ 2.724n 0m 2.726n 1m 2.728n 0m 2.730n 1m 2.732n 0m 2.734n 1m 2.736n 0m 2.738n 1m
+ 2.740n 0m 2.742n 1m 2.744n 0m 2.746n 1m 2.748n 0m 2.750n 1m 2.752n 0m 2.754n 1m
+ 2.756n 0m 2.758n 1m 2.760n 0m 2.762n 1m 2.764n 0m 2.766n 1m 2.768n 0m 2.770n 1m
+ 2.772n 0m 2.774n 1m 2.776n 0m 2.778n 1m 2.780n 0m 2.782n 1m 2.784n 0m 2.786n 1m
+ 2.788n 0m 2.790n 1m 2.792n 0m 2.794n 1m 2.796n 0m 2.798n 1m 2.800n 0m 2.802n 1m
+ 2.804n 0m 2.806n 1m 2.808n 0m 2.810n 1m 2.812n 0m 2.814n 1m 2.816n 0m 2.818n 1m
+ 2.820n 0m 2.822n 1m 2.824n 0m 2.826n 1m 2.828n 0m 2.830n 1m 2.832n 0m 2.834n 1m
+ 2.836n 0m 2.838n 1m 2.840n 0m 2.842n 1m 2.844n 0m 2.846n 1m 2.848n 0m 2.850n 1m
+ 2.852n 0m 2.854n 1m 2.856n 0m 2.858n 1m 2.860n 0m 2.862n 1m 2.864n 0m 2.866n 1m
+ 2.868n 0m 2.870n 1m 2.872n 0m 2.874n 1m 2.876n 0m 2.878n 1m 2.880n 0m 2.882n 1m
+ 2.884n 0m 2.886n 1m 2.888n 0m 2.890n 1m 2.892n 0m 2.894n 1m 2.896n 0m 2.898n 1m
+ 2.900n 0m 2.902n 1m 2.904n 0m 2.906n 1m 2.908n 0m 2.910n 1m 2.912n 0m 2.914n 1m
+ 2.916n 0m 2.918n 1m 2.920n 0m 2.922n 1m 2.924n 0m 2.926n 1m 2.928n 0m 2.930n 1m
+ 2.932n 0m 2.934n 1m 2.936n 0m 2.938n 1m 2.940n 0m 2.942n 1m 2.944n 0m 2.946n 1m
+ 2.948n 0m 2.950n 1m 2.952n 0m 2.954n 1m 2.956n 0m 2.958n 1m 2.960n 0m 2.962n 1m
+ 2.964n 0m 2.966n 1m 2.968n 0m 2.970n 1m 2.972n 0m 2.974n 1m 2.976n 0m 2.978n 1m
+ 2.980n 0m 2.982n 1m 2.984n 0m 2.986n 1m 2.988n 0m 2.990n 1m 2.992n 0m 2.994n 1m
+ 2.996n 0m 2.998n 1m 3.000n 0m
rbrk brk 0 1g
xdut vdd 0 en bl blb q qb sa_cache_bank
cq q 0 {cload}
cqb qb 0 {cload}
.control
set num_threads=1
set rndseed=1
foreach v 0.05 -0.05
  alterparam vid = $v
  reset
  tran 1n 10.0005u
  echo "vid = $v"
  meas tran tq_ps trig v(en) val=0.6 rise=1 targ v(q) val=1.08 rise=1
  meas tran tqb_ps trig v(en) val=0.6 rise=1 targ v(qb) val=1.08 rise=1
  meas tran q_3n find v(q) at=3n
  meas tran qb_3n find v(qb) at=3n
  meas tran q_end find v(q) at=10u
  meas tran qb_end find v(qb) at=10u
  meas tran q_min_late min v(q) from=3n to=10u
  meas tran qb_max_late max v(qb) from=3n to=10u
  meas tran ox_end find v(xdut.ox) at=10u
  meas tran oy_end find v(xdut.oy) at=10u
  meas tran hbl_3n find v(xdut.hbl) at=3n
  meas tran hblb_3n find v(xdut.hblb) at=3n
  meas tran hbl_end find v(xdut.hbl) at=10u
  meas tran hblb_end find v(xdut.hblb) at=10u
  meas tran x_end find v(xdut.x) at=10u
  meas tran y_end find v(xdut.y) at=10u
  meas tran tail_end find v(xdut.tail) at=10u
  meas tran pt_end find v(xdut.pt) at=10u
  let npts = length(time)
  print npts
end
.endc
.end
